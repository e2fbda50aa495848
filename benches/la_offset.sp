* ============================================================================
* la_offset.sp - input offset of the LA with its loop closed
* ============================================================================
.include netlist/limiter.sp
.include benches/la_harness.inc

vin     dif  0    dc 0 ac 1
ven     enx  0    {vdd}
xdut    inp inn doutp doutn los iref_la en vcc 0 la

* Start values for the LA's bias and integrator
.nodeset v(xdut.xopen.xloop.vint)={0.45*vdd+0.04} v(xdut.xopen.vccs)={vdd-0.04} v(xdut.xopen.vbn)=0.99 v(xdut.xopen.ibias)={vdd-0.87}

.control
set num_threads=1

* With a mismatch draw, Newton and its gmin and source stepping often lost
* the operating point to the HBT self-heating model's NaN (5 of 18 seeds), so
* a failed Newton goes straight to a 40 us transient from power-on, which
* carries them (Design failures, section 9.9).
optran 0 0 0 50n 40u 0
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
