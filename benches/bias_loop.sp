* ============================================================================
* bias_loop.sp - phase margin of the bias reference loop, Tian probe
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc 0
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 e e er er sink sink collector emitter channel_open

* probe between the collector of Q1 and the emitter of Q9
vprobe  collector emitter   dc 0 ac 0
iprobe  0         collector dc 0 ac 0

.control
set num_threads=1
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e3 50e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 50e9

* loop gain from the two runs
let va = ac1.v(collector)
let ia = ac1.i(vprobe)
let vb = ac2.v(collector)
let ib = ac2.i(vprobe)
let loop  = -1/(1-1/(2*(ia*vb-va*ib)+va+ib))
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop_dc find gain at=1e3
meas ac f_unity when gain=0 fall=last
meas ac phase_unity find phase at=f_unity
let pm_deg = 180+phase_unity
let f_unity_mhz = f_unity/1e6
echo "pm_deg = $&pm_deg"
echo "f_unity_mhz = $&f_unity_mhz"
.endc
.end
