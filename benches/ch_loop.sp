* ============================================================================
* ch_loop.sp - phase margin of each Cherry-Hooper stage's loop, Tian probe
* ============================================================================
.include netlist/limiter.sp
.include benches/la_harness.inc

vin     dif  0    dc 0
ven     enx  0    {vdd}
xdut    inp inn doutp doutn los iref_la en vcc 0
+       follower1p feedback1p follower1n feedback1n
+       follower2p feedback2p follower2n feedback2n
+       follower3p feedback3p follower3n feedback3n
+       lastp lastn lastp lastn rectified rectified la_open

* Each stage is probed in differential mode: the two sides are driven in
* antiphase, so the p side alone reads the loop of the half circuit.
vprobe1p follower1p feedback1p dc 0 ac 0
vprobe1n follower1n feedback1n dc 0 ac 0
iprobe1p 0 follower1p dc 0 ac 0
iprobe1n 0 follower1n dc 0 ac 0
vprobe2p follower2p feedback2p dc 0 ac 0
vprobe2n follower2n feedback2n dc 0 ac 0
iprobe2p 0 follower2p dc 0 ac 0
iprobe2n 0 follower2n dc 0 ac 0
vprobe3p follower3p feedback3p dc 0 ac 0
vprobe3n follower3n feedback3n dc 0 ac 0
iprobe3p 0 follower3p dc 0 ac 0
iprobe3n 0 follower3n dc 0 ac 0


.control
set num_threads=1

* stage 1: voltage run, then current run
alter vprobe1p acmag=1
alter vprobe1n acmag=1
alter vprobe1n acphase=180
ac dec 40 1e6 500e9
alter vprobe1p acmag=0
alter vprobe1n acmag=0
alter iprobe1p acmag=1
alter iprobe1n acmag=1
alter iprobe1n acphase=180
ac dec 40 1e6 500e9
alter iprobe1p acmag=0
alter iprobe1n acmag=0

* stage 2: voltage run, then current run
alter vprobe2p acmag=1
alter vprobe2n acmag=1
alter vprobe2n acphase=180
ac dec 40 1e6 500e9
alter vprobe2p acmag=0
alter vprobe2n acmag=0
alter iprobe2p acmag=1
alter iprobe2n acmag=1
alter iprobe2n acphase=180
ac dec 40 1e6 500e9
alter iprobe2p acmag=0
alter iprobe2n acmag=0

* stage 3: voltage run, then current run
alter vprobe3p acmag=1
alter vprobe3n acmag=1
alter vprobe3n acphase=180
ac dec 40 1e6 500e9
alter vprobe3p acmag=0
alter vprobe3n acmag=0
alter iprobe3p acmag=1
alter iprobe3n acmag=1
alter iprobe3n acphase=180
ac dec 40 1e6 500e9
alter iprobe3p acmag=0
alter iprobe3n acmag=0

* loop gain of each stage from its two runs, worst margin printed
let va = ac1.v(follower1p)
let ia = ac1.i(vprobe1p)
let vb = ac2.v(follower1p)
let ib = ac2.i(vprobe1p)
let loop  = -1/(1-1/(2*(ia*vb-va*ib)+va+ib))
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop1_db find gain at=1e6
meas ac f1_unity when gain=0 fall=last
meas ac phase1_unity find phase at=f1_unity
let pm1_deg = 180+phase1_unity
echo "stage1_pm_deg = $&pm1_deg"
let f1_unity_ghz = f1_unity/1e9
echo "stage1_unity_ghz = $&f1_unity_ghz"

let va = ac3.v(follower2p)
let ia = ac3.i(vprobe2p)
let vb = ac4.v(follower2p)
let ib = ac4.i(vprobe2p)
let loop  = -1/(1-1/(2*(ia*vb-va*ib)+va+ib))
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop2_db find gain at=1e6
meas ac f2_unity when gain=0 fall=last
meas ac phase2_unity find phase at=f2_unity
let pm2_deg = 180+phase2_unity
echo "stage2_pm_deg = $&pm2_deg"
let f2_unity_ghz = f2_unity/1e9
echo "stage2_unity_ghz = $&f2_unity_ghz"

let va = ac5.v(follower3p)
let ia = ac5.i(vprobe3p)
let vb = ac6.v(follower3p)
let ib = ac6.i(vprobe3p)
let loop  = -1/(1-1/(2*(ia*vb-va*ib)+va+ib))
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop3_db find gain at=1e6
meas ac f3_unity when gain=0 fall=last
meas ac phase3_unity find phase at=f3_unity
let pm3_deg = 180+phase3_unity
echo "stage3_pm_deg = $&pm3_deg"
let f3_unity_ghz = f3_unity/1e9
echo "stage3_unity_ghz = $&f3_unity_ghz"

let pm_deg = pm1_deg
if pm2_deg lt pm_deg
  let pm_deg = pm2_deg
end
if pm3_deg lt pm_deg
  let pm_deg = pm3_deg
end
echo "pm_deg = $&pm_deg"
.endc
.end
