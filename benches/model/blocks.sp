* ============================================================================
* blocks.sp - model bench: block transfers, each loaded by the next
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 e e er er vsink vsink ref ref channel_open

* The offset loop is held at its integrator, so the sink follower stays
* between the loop and the sinks. The node name reaches the integrator node
* inside xdut, where no port does. 1 F leaves the loop closed at DC, so every
* block sits at the channel's operating point at the mean, and moves the
* loop's corner from tens of kilohertz to a few microhertz.
chold   xdut.xloop.vint 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1e3 50e9

* The hold is checked at the lowest frequency, where a capacitor left off
* the node would let the loop cancel the output.
let held = abs(v(xdut.xloop.vint))/abs(v(outp)-v(outn))
let held_ratio = held[0]
echo "held_ratio = $&held_ratio"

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
