* ============================================================================
* rx_harness.inc - photodiode, references, enable and load of the receiver
* ============================================================================
vcc     vcc  0    {vdd}

* photodiode: 0.25 pF, 10 ohm, cathode at vcc; each deck adds its current
cpd     vcc  pda  0.25p
rpd     pda  in   10

* reference currents with their source resistance
iref    vcc  iref    100u
rref    vcc  iref    1meg
irefla  vcc  iref_la 100u
rrefla  vcc  iref_la 1meg

* enable through 1 kohm
ren     enx  en   1k

* clock and data recovery input: 100 ohm differential and its wiring
rload   doutp doutn 100
cloadp  doutp 0   30f
cloadn  doutn 0   30f

* The operating point of the HBT self-heating model can diverge to NaN at the
* input; a start value one V_BE up avoids it.
.nodeset v(in)=0.82
