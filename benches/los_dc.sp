* ============================================================================
* los_dc.sp - LOS assert level from a DC input in both polarities
* ============================================================================
.include netlist/limiter.sp
.include benches/la_harness.inc

* The LA loop is held where the closed loop put it: rsense joins the sense at
* the operating point, then the hold sources take over at the same voltages.
vdcin   dif  0    pwl(0 0 1 0)
vhalf   half 0    {vdd/2}
ven     enx  0    {vdd}
xdut    inp inn doutp doutn los iref_la en vcc 0
+       f1p f1p f1n f1n f2p f2p f2n f2n f3p f3p f3n f3n
+       lastp lastn sensep sensen rectified rectified la_open
rsensep lastp sensep 1m
rsensen lastn sensen 1m
rholdp  holdp sensep 1e12
rholdn  holdn sensen 1e12
vholdp  holdp 0   dc 0
vholdn  holdn 0   dc 0


.control
set num_threads=1
* trtol 3 carries the first stage's self-heating model through the ramps
* (Design failures, section 9.5).
option method=gear reltol=1e-4 trtol=3

* The comparator's hysteresis makes the LA's operating point bistable, and
* Newton often lost it (Design failures, section 9.9), so a failed Newton goes
* straight to a 40 us transient from power-on.
optran 0 0 0 50n 40u 0
op
let sense_p = v(sensep)
let sense_n = v(sensen)
alter vholdp dc=$&sense_p
alter vholdn dc=$&sense_n
alter rsensep r=1e12
alter rsensen r=1e12
alter rholdp r=1m
alter rholdn r=1m

* The input is ramped slowly in time, down from 12 mV to 1.5 mV in each
* polarity, and LOS rises at the assert trip. A DC sweep of the held LA
* stopped in the first stage's self-heating model. At 0.53 mV/us the delay
* of the filter and comparator moves a trip by about 2 %, alike in both
* polarities.
alter @vdcin[pwl] = [ 0 0 0.5u 12m 20.5u 1.5m 21u -12m 41u -1.5m ]
tran 50n 41u 0 50n
meas tran t_positive when v(los)=v(half) rise=1 from=0.6u to=20.5u
meas tran t_negative when v(los)=v(half) rise=1 from=21.1u to=41u
let trip_positive = 12m-(t_positive-0.5u)*10.5m/20u
let trip_negative = -12m+(t_negative-21u)*10.5m/20u

* a DC input of half the amplitude rectifies as NRZ data of that amplitude
let assert_mvpp = (trip_positive-trip_negative)*1e3
let trip_positive_mv = trip_positive*1e3
let trip_negative_mv = trip_negative*1e3
echo "trip_positive_mv = $&trip_positive_mv"
echo "trip_negative_mv = $&trip_negative_mv"
echo "assert_mvpp = $&assert_mvpp"
.endc
.end
