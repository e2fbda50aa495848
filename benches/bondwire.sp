* ============================================================================
* bondwire.sp - transimpedance with 0.3 nH of input bond wire
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg} ac 1
ven     enx  0    {vdd}
lbond   in   pad  0.3n
xdut    pad outp outn iref en vcc 0 channel

.control
set num_threads=1
ac dec 40 1e6 50e9
let ztdb = db(abs(v(outp)-v(outn)))
meas ac zt_mid find ztdb at=100e6
let limit = zt_mid - 3
meas ac f_high when ztdb=limit fall=last
meas ac zt_peak max ztdb from=100e6 to=50e9
let bond_bw_ghz   = f_high/1e9
let bond_peak_db  = zt_peak-zt_mid
echo "bond_bw_ghz = $&bond_bw_ghz"
echo "bond_peak_db = $&bond_peak_db"
.endc
.end
