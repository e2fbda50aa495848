* ============================================================================
* tia_loop.sp - phase margin of the shunt-feedback loop, Tian probe
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc 0
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 follower feedback er er sink sink ref ref channel_open

* probe between the signal follower and its feedback resistor
vprobe  follower feedback dc 0 ac 0
iprobe  0        follower dc 0 ac 0

.control
set num_threads=1
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e6 500e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e6 500e9

* loop gain from the two runs
let va = ac1.v(follower)
let ia = ac1.i(vprobe)
let vb = ac2.v(follower)
let ib = ac2.i(vprobe)
let loop  = -1/(1-1/(2*(ia*vb-va*ib)+va+ib))
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop_dc find gain at=1e6
meas ac f_unity when gain=0 fall=last
meas ac phase_unity find phase at=f_unity
let pm_deg = 180+phase_unity
echo "pm_deg = $&pm_deg"
.endc
.end
