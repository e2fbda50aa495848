* vce.sp - largest npn13G2 V_CE in power-down, start-up, operation and overload
* ---------------------------------------------------------------------------
.include netlist/channel.sp
.include benches/harness.inc
.include benches/prbs7_burst.inc

* EN rises at 1 us; a full-extinction burst (0 to 2 iavg) starts at 110 us,
* gated on with the 25 ps edge of the pattern; a 10 ps gate stopped the run at
* ff and 85 C with "timestep too small"
ven     enx  0    pwl(0 0 1u 0 1.0001u {vdd})
xpat    pat  prbs7_pattern
vgate   burst 0   pwl(0 0 110u 0 110.000025u 1)
bpd     vcc  pda  i={iavg}*(1+2*v(pat)*v(burst))
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1
* A tighter truncation tolerance carries the extracted pair through the burst
* at 85 C, where the default stopped with "timestep too small".
option method=gear reltol=1e-4 trtol=1
listing expand > listing.txt

* EN low
op
write vce_off.raw

* start-up, then 109 us of settled operation with EN high, then the burst
tran 20n 110.026u 0 20n
write vce_run.raw

.endc
.end
