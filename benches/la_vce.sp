* ============================================================================
* la_vce.sp - largest LA npn13G2 V_CE in power-down, start-up and overload
* ============================================================================
.include netlist/receiver.sp
.include benches/rx_harness.inc
.include benches/prbs7.inc

* EN rises at 1 us in the start-up run, with a 50 uApp square wave above the
* mean and 100 ns edges as in rx_startup, and the burst gate stays closed.
* At 21 us EN falls through its 1 kohm with a 10 ns edge and rises again
* 3 us later, so the run holds a restart from a power-down.
ven     enx  0    pwl(0 0 1u 0 1.0001u {vdd} 21u {vdd} 21.01u 0 24u 0 24.01u {vdd})
xpat    pat  prbs7_pattern
vgate   burst 0   pwl(0 0 1 0)
vsquare square 0  pulse(0 1 1.5u 100n 100n 400n 1u)
vsqgate sqgate 0  pwl(0 1 1 1)
bpd     vcc  pda  i={iavg}+50u*v(square)*v(sqgate)+2*{iavg}*v(pat)*v(burst)
xdut    in doutp doutn los iref iref_la en vcc 0 receiver


.control
set num_threads=1
* With the default truncation tolerance the first stage's self-heating model
* stopped the run at ff_cold as its inputs switched, so trtol is 3.
option method=gear reltol=1e-4 trtol=3
listing expand > listing.txt

* EN low
op
write la_vce_off.raw

* start-up with the square wave, through 20 us of the loops slewing with the
* output limited, the state that they hold longest, then the restart's bias
* ramp
tran 10n 30u 0 10n
write la_vce_run.raw

* The full-extinction burst (0 to 2 iavg) starts from the operating point with
* EN high, the square wave off and the input at its mean, and is gated on
* with the pattern's 25 ps edge. The LA limits from the first bit, so 100 bits
* hold every state that its transistors reach.
let supply = v(vcc)[0]
set supply_v = "$&supply"
alter @ven[pwl] = [ 0 $supply_v 1 $supply_v ]
alter @vsqgate[pwl] = [ 0 0 1 0 ]
alter @vgate[pwl] = [ 0 0 25e-12 1 ]
op
let mean_a = @bpd[i]
set mean_dc = "$&mean_a"

* in the dark the burst has no swing, so a coarse step holds the point
if $mean_dc gt 1e-9
  tran 1p 10.3n 0 1p
else
  tran 100p 10.3n 0 100p
end
write la_vce_burst.raw

* ---------------------------------------------------------------- power-down
* From the same settled point EN falls through its 1 kohm with a 10 ns edge
* and with a 1 us edge, the slowest that a host drives. With trtol of 3 the
* channel's follower stopped the run as vccs fell, so these runs take the
* default of 7.
alter @vgate[pwl] = [ 0 0 1 0 ]
option trtol=7
alter @ven[pwl] = [ 0 $supply_v 10n $supply_v 20n 0 ]
tran 1n 1u 0 10n
write la_vce_down_fast.raw

alter @ven[pwl] = [ 0 $supply_v 10n $supply_v 1.01u 0 ]
tran 1n 1.5u 0 10n
write la_vce_down_slow.raw
.endc
.end
