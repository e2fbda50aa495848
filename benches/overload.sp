* ============================================================================
* overload.sp - PRBS7 record with a 2 mApp burst at 1 mA
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc
.include benches/overload_record.inc

* the record starts at its mean, where the offset loop has settled
xrec    vcc  pda  overload_record
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1

* The record is 3556 bits long, so only the outputs and the inner nodes of
* the overload note are kept.
save v(outp) v(outn) v(in) v(xdut.xopen.xs) v(xdut.xopen.xr) v(xdut.e) v(xdut.vsink)
+ v(xdut.xopen.xcore.xs_k) v(xdut.xopen.xcore.xs_kp) v(xdut.xopen.xcore.xs_bpf)
+ v(xdut.xopen.xcore.xr_bpf) v(xdut.xopen.xcore.vsb) v(xdut.xopen.xcore.sink_e)
+ v(xdut.xopen.xcore.esa) v(xdut.xopen.xcore.inr) v(xdut.xopen.pp) v(xdut.xopen.pn)
+ v(xdut.xopen.xdrive.tail) v(xdut.xopen.xloop.vint) v(xdut.xopen.xloop.vlev)
+ v(xdut.xopen.vped) v(xdut.xopen.vcas) v(xdut.xopen.vbp)
tran 1p 356.1n 0 1p

* inner nodes, one column each, for the overload note
set wr_singlescale
set wr_vecnames
wrdata overload_nodes.txt v(in) v(xdut.xopen.xs) v(xdut.xopen.xr) v(xdut.e) v(xdut.vsink)
+ v(xdut.xopen.xcore.xs_k) v(xdut.xopen.xcore.xs_kp) v(xdut.xopen.xcore.xs_bpf)
+ v(xdut.xopen.xcore.xr_bpf) v(xdut.xopen.xcore.vsb) v(xdut.xopen.xcore.sink_e)
+ v(xdut.xopen.xcore.esa) v(xdut.xopen.xcore.inr) v(xdut.xopen.pp) v(xdut.xopen.pn)
+ v(xdut.xopen.xdrive.tail) v(xdut.xopen.xloop.vint) v(xdut.xopen.xloop.vlev)
+ v(xdut.xopen.vped) v(xdut.xopen.vcas) v(xdut.xopen.vbp)

* The differential output goes to the extractor on the 1 ps grid. The last
* step before the stop time can be shorter than wrdata prints, which gives
* two rows with one time, so the output is linearized first.
let vd = v(outp)-v(outn)
linearize vd
wrdata overload.txt vd
.endc
.end
