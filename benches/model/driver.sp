* driver.sp - model bench: driver driven at its levels, load and loop sense pair
* ---------------------------------------------------------------------------
.include benches/harness.inc

ven     enx  0    {vdd}
vpp     pp   0    dc {pp_v} ac 0.5
vpn     pn   0    dc {pn_v} ac -0.5
xbias   iref en vccs vcas vcasf vbp vbn vped ibias vcc 0 ref ref bias
xdrive  pp pn outp outn vbn vccs 0  driver
xloop   outp outn vso vped ibias en vccs 0 offset_loop
xwop    outp 0 cparasitic c=20f
xwon    outn 0 cparasitic c=20f

ipd     vcc  pda  dc 0
rin     in   0    1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1e3 50e9
let h_re = real(v(outp)-v(outn))
let h_im = imag(v(outp)-v(outn))
wrdata driver_ac.txt h_re h_im
.endc
.end
