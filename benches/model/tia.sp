* tia.sp - model bench: tia_pair loaded by the post-amplifier, sink drive held
* ---------------------------------------------------------------------------
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
vsink   vsi  0    {vsink_v}
xdut    in outp outn iref en vcc 0 e e er er vso vsi ref ref channel_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1e3 50e9
let h_re = real(v(xdut.xs)-v(xdut.xr))
let h_im = imag(v(xdut.xs)-v(xdut.xr))
wrdata tia_ac.txt h_re h_im
.endc
.end
