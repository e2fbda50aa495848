* transfer.sp - model bench: DC transfer over the full input range, loop open
* ---------------------------------------------------------------------------
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc 1m
ven     enx  0    {vdd}
vsink   vsi  0    {vsink_1m_v}
xdut    in outp outn iref en vcc 0 e e er er vso vsi ref ref channel_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ipd 0 2m 10u
let vout = v(outp)-v(outn)
wrdata transfer.txt vout
.endc
.end
