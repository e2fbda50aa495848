* ============================================================================
* offset.sp - model bench: output offset of one mismatch sample
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg}
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

* The operating point alone. The bench refers it to the input through the
* nominal transimpedance, because an ac run would double the cost of a sample.
.control
set num_threads=1
op
let vout_mv = (v(outp)-v(outn))*1e3
echo "vout_mv = $&vout_mv"
.endc
.end
