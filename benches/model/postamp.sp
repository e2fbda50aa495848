* postamp.sp - model bench: post-amplifier driven at its levels, driver as load
* ---------------------------------------------------------------------------
.include benches/harness.inc

ven     enx  0    {vdd}
vxs     xs   0    dc {xs_v} ac 0.5
vxr     xr   0    dc {xr_v} ac -0.5
xbias   iref en vccs vcas vcasf vbp vbn vped ibias vcc 0 ref ref bias
xpost   xr xs pp pn vbn vccs 0      postamp
xdrive  pp pn outp outn vbn vccs 0  driver
xloop   outp outn vso vped ibias en vccs 0 offset_loop
xwpp    pp   0 cparasitic c=8f
xwpn    pn   0 cparasitic c=8f
xwop    outp 0 cparasitic c=20f
xwon    outn 0 cparasitic c=20f

* the photodiode of the harness sits unused at its input
ipd     vcc  pda  dc 0
rin     in   0    1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1e3 50e9
let h_re = real(v(pp)-v(pn))
let h_im = imag(v(pp)-v(pn))
wrdata postamp_ac.txt h_re h_im
.endc
.end
