* ============================================================================
* levels.sp - output common mode, input level and standby current
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

ipd     vcc  pda  dc {iavg}
ven     enx  0    {vdd}
vsense  vcc  vccip 0
xdut    in outp outn iref en vccip 0 channel

.control
set num_threads=1

* enabled, at the photocurrent of the run
op
let cm_below_vcc_v = v(vcc)-(v(outp)+v(outn))/2
let iref_v         = v(iref)
let in_v           = v(in)
let supply_ma      = i(vsense)*1e3
echo "cm_below_vcc_v = $&cm_below_vcc_v"
echo "in_v = $&in_v"
echo "iref_v = $&iref_v"
echo "supply_ma = $&supply_ma"

* standby: EN low, photodiode dark, reference still fed
alter ven dc = 0
alter ipd dc = 0
op
let standby_ua = i(vsense)*1e6
echo "standby_ua = $&standby_ua"
.endc
.end
