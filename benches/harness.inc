* ============================================================================
* harness.inc - photodiode, reference, enable and load of every bench
* ============================================================================
vcc     vcc  0    {vdd}

* photodiode: 0.25 pF, 10 ohm, cathode at vcc; each deck adds its current
cpd     vcc  pda  0.25p
rpd     pda  in   10

* reference current with its source resistance
iref    vcc  iref 100u
rref    vcc  iref 1meg

* enable through 1 kohm
ren     enx  en   1k

* 100 ohm differential load
rload   outp outn 100

* The operating point of the HBT self-heating model can diverge to NaN at the
* input; a start value one V_BE up avoids it.
.nodeset v(in)=0.82
