* channel.sp - model bench: operating points and transfer of the whole channel
* ---------------------------------------------------------------------------
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* levels at the record's mean, for the block runs
op
let xs_v    = v(xdut.xopen.xs)
let xr_v    = v(xdut.xopen.xr)
let pp_v    = v(xdut.xopen.pp)
let pn_v    = v(xdut.xopen.pn)
let vsink_v = v(xdut.vsink)
echo "xs_v = $&xs_v"
echo "xr_v = $&xr_v"
echo "pp_v = $&pp_v"
echo "pn_v = $&pn_v"
echo "vsink_v = $&vsink_v"

* transfer of the transistors
ac dec 100 1e3 50e9
let zt_re = real(v(outp)-v(outn))
let zt_im = imag(v(outp)-v(outn))
wrdata channel_ac.txt zt_re zt_im

* sink drive at the 1 mA mean of the overload record
alter ipd dc = 1m
op
let vsink_1m_v = v(xdut.vsink)
echo "vsink_1m_v = $&vsink_1m_v"
.endc
.end
