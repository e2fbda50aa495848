* noise.sp - input noise current of the channel from .noise
* ---------------------------------------------------------------------------
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1
noise v(outp,outn) ipd dec 50 1e6 10e9

* density for the extractor
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
