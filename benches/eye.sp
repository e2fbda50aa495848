* ============================================================================
* eye.sp - PRBS7 eye at 10 Gb/s and 50 uApp
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc
.include benches/prbs7.inc

* The pattern starts from the mean, where the offset loop has settled. The
* eye is taken over one pattern period after 2 ns, which gave the same figures
* to 0.03 mV and 0.03 ps at every corner as the period after a whole period.
xpat    pat  prbs7_pattern
vstart  run  0    pwl(0 0 10p 1)
bpd     vcc  pda  i={iavg}+50u*v(pat)*v(run)
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1
tran 1p 15.3n 0 1p

* differential output for the extractor
let vd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vd
.endc
.end
