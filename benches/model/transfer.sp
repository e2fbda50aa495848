* ============================================================================
* transfer.sp - model bench: transfer over 0 to 2 mA
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

* The run starts from the operating point at the 1 mA mean with the offset
* loop closed, falls to 0 and then rises to 2 mA in 200 ns. The loop, with
* its corner below 100 kHz, moves the sink by less than 0.1 uA in that time,
* so the rise traces the DC transfer about the 1 mA point. A DC sweep with
* the loop held open lost its operating point at tt and ff_cold.
ipd     vcc  pdi  pwl(0 1m 20n 0 25n 0 225n 2m)
vmeas   pdi  pda  0
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1

* At 1 mA and ff_cold every Newton method fails, and the default 10 us
* transient fallback ends before the offset loop settles, with no loop gain.
* Below 50 C the operating point is therefore taken from a 200 us transient
* from power-on. At 85 C that transient stalls in the HBT self-heating model
* while Newton converges, so the hot corners keep the default.
if $temp < 50
  optran 0 0 0 100n 200u 0
end
set wr_singlescale
set wr_vecnames
tran 0.2n 225n 25n 0.2n
let iin  = i(vmeas)
let vout = v(outp)-v(outn)
let vin  = v(in)
wrdata transfer.txt iin vout vin
.endc
.end
