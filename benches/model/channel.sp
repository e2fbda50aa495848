* ============================================================================
* channel.sp - model bench: transfer of the whole channel
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1e3 50e9
let zt_re = real(v(outp)-v(outn))
let zt_im = imag(v(outp)-v(outn))
wrdata channel_ac.txt zt_re zt_im
.endc
.end
