* ============================================================================
* la_harness.inc - source, reference, enable and load of the LA alone
* ============================================================================
vcc     vcc  0    {vdd}

* Differential source of 2 x 50 ohm at the channel's output common mode,
* 0.24 V below the supply. Each deck drives node dif, the differential input
* at the terminated pins: the source's own voltage is twice that.
vcm     cm   0    {vdd-0.24}
esp     srcp cm   dif 0 1
esn     srcn cm   dif 0 -1
rsp     srcp inp  50
rsn     srcn inn  50

* reference current with its source resistance, from its own supply so that
* i(vcc) is the LA's alone
vccref  vccref 0  {vdd}
irefla  vccref iref_la 100u
rrefla  vccref iref_la 1meg

* enable through 1 kohm
ren     enx  en   1k

* clock and data recovery input: 100 ohm differential and its wiring
rload   doutp doutn 100
cloadp  doutp 0   30f
cloadn  doutn 0   30f
