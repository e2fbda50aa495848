* ============================================================================
* la_offset.sp - input offset of the LA with its loop closed
* ============================================================================
.include netlist/limiter.sp
.include benches/la_harness.inc

vin     dif  0    dc 0 ac 1
ven     enx  0    {vdd}
xdut    inp inn doutp doutn los iref_la en vcc 0 la


* Start values for the LA's bias: with a mismatch draw the first operating
* point otherwise fell back to a slow transient from the HBT self-heating
* model's NaN.
.nodeset v(xdut.xopen.vccs)={vdd-0.04} v(xdut.xopen.vbn)=0.99 v(xdut.xopen.ibias)={vdd-0.87}
.control
set num_threads=1
op
let vout = v(doutp)-v(doutn)
set vout_dc = "$&vout"

* gain at 100 MHz, far above the loop's cutoff
ac lin 1 100e6 100e6
let gain = abs(v(doutp)-v(doutn))
let offset_mv = $vout_dc/gain*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
