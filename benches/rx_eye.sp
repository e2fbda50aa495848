* ============================================================================
* rx_eye.sp - PRBS7 eye at 10 Gb/s at the LA output
* ============================================================================
.include netlist/receiver.sp
.include benches/rx_harness.inc
.include benches/prbs7.inc

* The pattern starts from the mean, where both offset loops have settled, and
* the eye is taken over one pattern period after 2 ns, as on the channel.
xpat    pat  prbs7_pattern
vstart  run  0    pwl(0 0 10p 1)
bpd     vcc  pda  i={iavg}+{iamp}*v(pat)*v(run)
ven     enx  0    {vdd}
xdut    in doutp doutn los iref iref_la en vcc 0 receiver


.control
set num_threads=1
tran 1p 15.3n 0 1p

* differential output for the extractor
let vd = v(doutp)-v(doutn)
set wr_singlescale
set wr_vecnames
wrdata rx_eye.txt vd
.endc
.end
