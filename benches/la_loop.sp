* ============================================================================
* la_loop.sp - phase margin and low cutoff of the LA's offset loop
* ============================================================================
.include netlist/limiter.sp
.include benches/la_harness.inc

vin     dif  0    dc 0 ac 0
ven     enx  0    {vdd}
xdut    inp inn doutp doutn los iref_la en vcc 0
+       f1p f1p f1n f1n f2p f2p f2n f2n f3p f3p f3n f3n
+       lastp lastn sensep sensen rectified rectified la_open

* The sense inputs are probed in differential mode, the two sides in
* antiphase, so the p side alone reads the loop of the half circuit.
vprobep lastp sensep dc 0 ac 0
vproben lastn sensen dc 0 ac 0
iprobep 0 lastp dc 0 ac 0
iproben 0 lastn dc 0 ac 0


.control
set num_threads=1

* voltage run, current run, then the closed loop from the input
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 20 1 10e9
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 1 10e9
alter iprobep acmag=0
alter iproben acmag=0
alter vin acmag=1
ac dec 20 1 10e9

* loop gain from the first two runs
let va = ac1.v(lastp)
let ia = ac1.i(vprobep)
let vb = ac2.v(lastp)
let ib = ac2.i(vprobep)
let loop  = -1/(1-1/(2*(ia*vb-va*ib)+va+ib))
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop_dc_db find gain at=10
meas ac f_unity when gain=0 fall=last
meas ac phase_unity find phase at=f_unity
let pm_deg = 180+phase_unity
let unity_khz = f_unity/1e3
echo "loop_dc_db = $&loop_dc_db"
echo "unity_khz = $&unity_khz"
echo "pm_deg = $&pm_deg"

* low cutoff of the closed LA against its 100 MHz gain
let zla = db(ac3.v(doutp)-ac3.v(doutn))
meas ac mid_db find zla at=100e6
let edge = mid_db-3
meas ac f_low when zla=edge rise=1
let low_cutoff_khz = f_low/1e3
echo "low_cutoff_khz = $&low_cutoff_khz"
.endc
.end
