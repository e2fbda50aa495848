* ============================================================================
* vce.sp - largest npn13G2 V_CE in power-down, start-up, operation and overload
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc
.include benches/prbs7.inc

* EN rises at 1 us in the start-up run, and the burst gate stays closed there
ven     enx  0    pwl(0 0 1u 0 1.0001u {vdd})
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

* start-up, then 109 us of settled operation with EN high
tran 20n 110u 0 20n
write vce_run.raw

* The full-extinction burst (0 to 2 iavg) starts from the operating point with
* EN high and the input at its mean, where the offset loop has settled, and is
* gated on with the pattern's 25 ps edge. The step is 1 ps, as in the eye
* bench: with 2 ps and 2.5 ps, the run stopped at a corner of the pattern at
* some corners, on a step of a few 1e-24 s (Design failures, section 3.5).
let supply = v(vcc)[0]
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]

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
.endc
.end
