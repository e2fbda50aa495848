* ============================================================================
* offset.sp - input-referred offset with the offset loop closed
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1
op
let vout = v(outp)-v(outn)
let vout_mv = vout*1e3
echo "vout_mv = $&vout_mv"
set vout_dc = "$&vout"

* transimpedance at 100 MHz
ac lin 1 100e6 100e6
let zt = abs(v(outp)-v(outn))
let offset_ua = $vout_dc/zt*1e6
echo "offset_ua = $&offset_ua"
.endc
.end
