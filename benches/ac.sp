* ============================================================================
* ac.sp - transimpedance, bandwidth and low cutoff of the channel
* ============================================================================
* The channel drives its next stage, the LA, joined as in the receiver: the
* LA's termination and first stage behind 30 fF of wiring a side. The figures
* are read at the channel's outputs inside the receiver.
.include netlist/receiver.sp
.include benches/rx_harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ilock   vcc  pda  dc 0 sin(0 10u 3meg)    $ lock-in tone of the transient, off in the ac run
ven     enx  0    {vdd}
xdut    in doutp doutn los iref iref_la en vcc 0 receiver

.control
set num_threads=1

* low-frequency level from a transient lock-in at 3 MHz
* The ac analysis gives the HBT self-heating term the wrong sign, so the level
* below the thermal corner (about 30 MHz) is taken from a transient. The tone
* sits a decade below that corner and above the rise that the offset loop adds
* near 500 kHz at 200 uA. Six periods are read after 2 us, when the loop's
* start-up tail has decayed.
tran 10n 4u 0 10n
let vd         = v(xdut.outp)-v(xdut.outn)
let in_phase   = vd*sin(2*pi*3e6*time)
let quadrature = vd*cos(2*pi*3e6*time)
meas tran lock_sin integ in_phase from=2u to=4u
meas tran lock_cos integ quadrature from=2u to=4u
let zt_lock = sqrt(lock_sin^2+lock_cos^2)/(1u*10u)

ac dec 40 1e3 50e9

* transfer to the differential output
let zt   = abs(v(xdut.outp)-v(xdut.outn))
let ztdb = db(zt)
meas ac zt_mid find ztdb at=100e6
let limit_mid = zt_mid - 3
meas ac f_low when ztdb=limit_mid rise=1

* reference: the larger of the 100 MHz value and the lock-in level, the latter
* with the offset loop's first-order high-pass at 3 MHz taken out
let high_pass = 1/sqrt(1+(f_low/3e6)^2)
let zt_low    = db(tran1.zt_lock/high_pass)
let zt_ref    = zt_mid
if zt_low > zt_mid
  let zt_ref = zt_low
end
let limit = zt_ref - 3
meas ac f_high when ztdb=limit fall=last

* peaking above, and dip below, the 100 MHz value
meas ac zt_peak max ztdb from=100e6 to=50e9
meas ac zt_dip min ztdb from=300e3 to=100e6

* figures
let bw_ghz    = f_high/1e9
let f_low_khz = f_low/1e3
let peak_db   = zt_peak-zt_mid
let dip_db    = zt_mid-zt_dip
echo "zt_dbohm = $&zt_mid"
echo "zt_low_dbohm = $&zt_low"
echo "zt_ref_dbohm = $&zt_ref"
echo "bw_ghz = $&bw_ghz"
echo "f_low_khz = $&f_low_khz"
echo "peak_db = $&peak_db"
echo "dip_db = $&dip_db"

* magnitude for the datasheet curves
set wr_singlescale
set wr_vecnames
wrdata zt.txt zt
.endc
.end
