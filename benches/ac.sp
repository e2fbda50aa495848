* ac.sp - transimpedance, bandwidth and low cutoff of the channel
* ---------------------------------------------------------------------------
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1
ac dec 40 1e3 50e9

* transfer to the differential output
let zt   = abs(v(outp)-v(outn))
let ztdb = db(zt)
meas ac zt_mid find ztdb at=100e6
let limit = zt_mid - 3
meas ac f_high when ztdb=limit fall=last
meas ac f_low when ztdb=limit rise=1

* peaking above, and dip below, the 100 MHz value
meas ac zt_peak max ztdb from=100e6 to=50e9
meas ac zt_dip min ztdb from=300e3 to=100e6

* figures
let bw_ghz    = f_high/1e9
let f_low_khz = f_low/1e3
let peak_db   = zt_peak-zt_mid
let dip_db    = zt_mid-zt_dip
echo "zt_dbohm = $&zt_mid"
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
