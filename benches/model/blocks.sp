* blocks.sp - model bench: tia_pair, postamp and driver, each loaded by the next
* ---------------------------------------------------------------------------
.include netlist/channel.sp
.include benches/harness.inc

* The offset loop's output is held at its level at the mean, which opens the
* loop and keeps every block at its operating point.
ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
vsink   vs   0    {vsink_v}
xdut    in outp outn iref en vcc 0 e e er er vs vs ref ref channel_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1e3 50e9

* each block's transfer, from its input to its output
let tia_in  = v(xdut.xs)-v(xdut.xr)
let post_in = v(xdut.pp)-v(xdut.pn)
let drv_out = v(outp)-v(outn)
let h_re = real(tia_in)
let h_im = imag(tia_in)
wrdata tia_ac.txt h_re h_im
let h_re = real(post_in/tia_in)
let h_im = imag(post_in/tia_in)
wrdata postamp_ac.txt h_re h_im
let h_re = real(drv_out/post_in)
let h_im = imag(drv_out/post_in)
wrdata driver_ac.txt h_re h_im
.endc
.end
