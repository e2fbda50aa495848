* ============================================================================
* noise.sp - input noise current of the channel from .noise
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

* The harness starts the input at its V_BE of 27 C. At 85 C that is 36 mV high,
* and at tt and 200 uA the operating point then fails, so the input starts at
* 0.79 V, between the hot and the cold V_BE.
.nodeset v(in)=0.79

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
