* ============================================================================
* la_ac.sp - gain, bandwidth, swing and current of the LA alone
* ============================================================================
.include netlist/limiter.sp
.include benches/la_harness.inc

* a 100 mVpp square wave at 500 MHz with 25 ps edges for the swing
vin     dif  0    dc 0 ac 1 pulse(-50m 50m 0.2n 25p 25p 0.975n 2n)
ven     enx  0    {vdd}
xdut    inp inn doutp doutn los iref_la en vcc 0 la


.control
set num_threads=1

* supply current at the operating point
op
let supply_ma = -i(vcc)*1e3
echo "supply_ma = $&supply_ma"

* small-signal gain at 100 MHz and the -3 dB point against it
ac dec 40 10e6 100e9
let gain = db(v(doutp)-v(doutn))
meas ac gain_db find gain at=100e6
meas ac peak_db max gain
let edge = gain_db-3
meas ac f3db when gain=edge fall=last
let bw_ghz = f3db/1e9
let peaking_db = peak_db-gain_db
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"

* limited swing over the last two periods
tran 1p 6.1n 0 1p
let vd = v(doutp)-v(doutn)
meas tran vd_high max vd from=4.1n to=6.1n
meas tran vd_low min vd from=4.1n to=6.1n
let swing_mvpp = (vd_high-vd_low)*1e3
echo "swing_mvpp = $&swing_mvpp"
.endc
.end
