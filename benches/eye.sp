* ============================================================================
* eye.sp - PRBS7 eye at 10 Gb/s and 50 uApp
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc
.include benches/prbs7.inc

* pattern starts from the mean, where the offset loop has settled
xpat    pat  prbs7_pattern
vstart  run  0    pwl(0 0 10p 1)
bpd     vcc  pda  i={iavg}+50u*v(pat)*v(run)
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1
tran 1p 26n 0 1p

* differential output for the extractor
let vd = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vd
.endc
.end
