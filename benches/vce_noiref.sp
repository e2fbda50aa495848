* ============================================================================
* vce_noiref.sp - largest npn13G2 V_CE at power-up with IREF missing
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

* The chip supply ramps from 0 in 10 us with EN tied to it and IREF open, as
* at the power-up of a die whose reference pin is left unconnected. The ramp
* replaces a transient from zero with uic, which stopped at ff and 85 C.
vramp   vccr 0    pwl(0 0 10u {vdd})
ven     enx  vccr 0
ipd     vcc  pda  dc 0
xdut    in outp outn iref en vccr 0 channel

.control
set num_threads=1
option method=gear reltol=1e-4
alter iref dc=0
alter rref resistance=1e12
listing expand > listing.txt
tran 20n 30u 0 20n
write vce_noiref.raw
.endc
.end
