* ============================================================================
* power.sp - supply power of the channel over a PRBS7 burst
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc
.include benches/prbs7.inc

xpat    pat  prbs7_pattern
vstart  run  0    pwl(0 0 10p 1)
bpd     vcc  pda  i={iavg}+50u*v(pat)*v(run)
ven     enx  0    {vdd}
vsense  vcc  vccip 0
xdut    in outp outn iref en vccip 0 channel

.control
set num_threads=1
tran 1p 5n 0 2p
meas tran supply avg i(vsense) from=0.2n to=5n
let power_mw = v(vcc)[0]*supply*1e3
echo "power_mw = $&power_mw"
.endc
.end
