* ============================================================================
* vce.sp - largest npn13G2 V_CE in power-down, start-up, operation and overload
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc
.include benches/prbs7.inc

* The start-up run holds a power-down from the settled channel and a restart.
* EN rises at 1 us, falls through its 1 kohm with a 10 ns edge at 70 us,
* after the slowest start-up has settled, and rises again 25 us later, once
* the offset loop's start-up hold has re-armed. The burst gate stays closed.
ven     enx  0    pwl(0 0 1u 0 1.0001u {vdd} 70u {vdd} 70.01u 0 95u 0 95.01u {vdd})
xpat    pat  prbs7_pattern
vgate   burst 0   pwl(0 0 1 0)
bpd     vcc  pda  i={iavg}*(1+2*v(pat)*v(burst))
iac     vcc  pda  dc 0 ac 1
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1
option method=gear reltol=1e-4
listing expand > listing.txt

* EN low
op
write vce_off.raw

* start-up, settled operation, power-down and the restart's bias ramp
tran 20n 100u 0 20n
write vce_run.raw

* The full-extinction burst (0 to 2 iavg) starts from the operating point with
* EN high and the input at its mean, where the offset loop has settled, and is
* gated on with the pattern's 25 ps edge. The step is 1 ps, as in the eye
* bench: with 2 ps and 2.5 ps, the run stopped at a corner of the pattern at
* some corners, on a step of a few 1e-24 s (Design failures, section 3.5).
let supply = v(vcc)[0]
set supply_v = "$&supply"
alter @ven[pwl] = [ 0 $supply_v 1 $supply_v ]

* burst start, input-referred through the 100 MHz transimpedance
op
let vstart = v(outp)-v(outn)
set vstart_dc = "$&vstart"
let mean_a = @bpd[i]
set mean_dc = "$&mean_a"
ac lin 1 100e6 100e6
let zt = abs(v(outp)-v(outn))
let burst_start_ua = $vstart_dc/zt*1e6
echo "burst_start_ua = $&burst_start_ua"

* In the dark the burst has no swing and the run only holds the operating
* point, so it takes a coarse step.
alter @vgate[pwl] = [ 0 0 25e-12 1 ]
if $mean_dc gt 1e-9
  tran 1p 26.4n 0 1p
else
  tran 100p 26.4n 0 100p
end
write vce_burst.raw

* From the same settled point EN falls with a 1 us edge, the slowest that a
* host drives.
alter @vgate[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 $supply_v 10n $supply_v 1.01u 0 ]
tran 1n 1.5u 0 10n
write vce_down.raw
.endc
.end
