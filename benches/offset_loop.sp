* ============================================================================
* offset_loop.sp - phase margin of the offset-cancellation loop, Tian probe
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg}
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 e e er er loop_output sink_drive ref ref channel_open

* probe between the loop output and the sink drive
vprobe  loop_output sink_drive  dc 0 ac 0
iprobe  0           loop_output dc 0 ac 0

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
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1 10e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 10e9

* loop gain from the two runs
let va = ac1.v(loop_output)
let ia = ac1.i(vprobe)
let vb = ac2.v(loop_output)
let ib = ac2.i(vprobe)
let loop  = -1/(1-1/(2*(ia*vb-va*ib)+va+ib))
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop_dc find gain at=1
meas ac f_unity when gain=0 fall=last
meas ac phase_unity find phase at=f_unity
let pm_deg = 180+phase_unity
echo "pm_deg = $&pm_deg"
.endc
.end
