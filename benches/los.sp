* ============================================================================
* los.sp - LOS assert, deassert and hysteresis, split at the filter
* ============================================================================
.include netlist/limiter.sp
.include benches/la_harness.inc
.include benches/prbs7.inc

* The input is PRBS7 of amplitude v(amp) plus a DC term v(dcin). The
* rectifier and the filter are joined by rtie and the sense by the two
* rsense; each part of the run opens one of them and closes its stand-in.
xpat    pat  prbs7_pattern
vamp    amp  0    dc 0
vdcin   dcin 0    pwl(0 0 1 0)
vhalf   half 0    {vdd/2}
bdif    dif  0    v=v(amp)*v(pat)+v(dcin)
ven     enx  0    {vdd}
xdut    inp inn doutp doutn los iref_la en vcc 0
+       f1p f1p f1n f1n f2p f2p f2n f2n f3p f3p f3n f3n
+       lastp lastn sensep sensen rectified filter_in la_open
rtie    rectified filter_in 1m
rramp   ramp filter_in 1e12
vramp   ramp 0    pwl(0 0 1 0)
rsensep lastp sensep 1m
rsensen lastn sensen 1m
rholdp  holdp sensep 1e12
rholdn  holdn sensen 1e12
vholdp  holdp 0   dc 0
vholdn  holdn 0   dc 0


.control
set num_threads=1
option method=gear reltol=1e-4
echo "" > los_levels.txt

* The comparator's hysteresis makes the LA's operating point bistable, and
* Newton often lost it (Design failures, section 9.9), so a failed Newton goes
* straight to a 40 us transient from power-on.
optran 0 0 0 50n 40u 0

* ---------------------------------------------------------------- rectifier
* mean of the rectifier's output over one pattern period after 2 ns, at
* three amplitudes about the threshold
alter vamp dc=5m
tran 2p 14.7n 0 2p
meas tran rect_low avg v(rectified) from=2n to=14.7n
set rect_low_v = "$&rect_low"
echo "point 5 $&rect_low" >> los_levels.txt
alter vamp dc=10m
tran 2p 14.7n 0 2p
meas tran rect_mid avg v(rectified) from=2n to=14.7n
set rect_mid_v = "$&rect_mid"
echo "point 10 $&rect_mid" >> los_levels.txt
alter vamp dc=16m
tran 2p 14.7n 0 2p
meas tran rect_high avg v(rectified) from=2n to=14.7n
set rect_high_v = "$&rect_high"
echo "point 16 $&rect_high" >> los_levels.txt
alter vamp dc=0

* ---------------------------------------------------------------- comparator
* The filter's input is driven from a 50 ohm source and ramped down in time
* from half the points' span above them for the assert trip, then up again
* for the deassert trip, 40 us each way.
alter rtie r=1e12
alter rramp r=50
let span = $rect_high_v - $rect_low_v
let low = $rect_low_v - span/2
let high = $rect_high_v + span/2
set low_v = "$&low"
set high_v = "$&high"
alter @vramp[pwl] = [ 0 $&high 1u $&high 41u $&low 42u $&low 82u $&high ]
tran 50n 82u 0 50n
meas tran t_assert when v(los)=v(half) rise=1 from=1u to=41u
meas tran t_deassert when v(los)=v(half) fall=1 from=42u to=82u
let assert_trip = $high_v - (t_assert-1u)*($high_v - $low_v)/40u
let deassert_trip = $low_v + (t_deassert-42u)*($high_v - $low_v)/40u
echo "assert_trip $&assert_trip" >> los_levels.txt
echo "deassert_trip $&deassert_trip" >> los_levels.txt
alter rramp r=1e12
alter rtie r=1m
alter @vramp[pwl] = [ 0 0 1 0 ]

* ---------------------------------------------------------------- DC method
* As los_dc: the LA loop is held where the closed loop put it, and the
* input is ramped slowly down to 1.5 mV in each polarity; the mean of the
* two trip magnitudes is half the equivalent PRBS amplitude.
op
let sense_p = v(sensep)
let sense_n = v(sensen)
alter vholdp dc=$&sense_p
alter vholdn dc=$&sense_n
alter rsensep r=1e12
alter rsensen r=1e12
alter rholdp r=1m
alter rholdn r=1m
* trtol 3 carries the first stage's self-heating model through the ramp
* (Design failures, section 9.5).
option trtol=3
alter @vdcin[pwl] = [ 0 0 0.5u 12m 20.5u 1.5m 21u -12m 41u -1.5m ]
tran 50n 41u 0 50n
meas tran t_positive when v(los)=v(half) rise=1 from=0.6u to=20.5u
meas tran t_negative when v(los)=v(half) rise=1 from=21.1u to=41u
let dc_assert_mvpp = (24m-(t_positive-0.5u)*10.5m/20u-(t_negative-21u)*10.5m/20u)*1e3
echo "dc_assert_mvpp $&dc_assert_mvpp" >> los_levels.txt
.endc
.end
