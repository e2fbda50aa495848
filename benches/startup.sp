* ============================================================================
* startup.sp - settling after EN rises, then a transimpedance step
* ============================================================================
.include netlist/channel.sp
.include benches/harness.inc

* EN rises at 1 us, a 5 uA input step at 250.5 us
ven     enx  0    pwl(0 0 1u 0 1.0001u {vdd})
ipd     vcc  pda  pwl(0 {iavg} 250.5u {iavg} 250.5001u {iavg+5u})
xdut    in outp outn iref en vcc 0 channel

.control
set num_threads=1

* A gmin of 1e-11 stopped the 1 mA run at ss_hot with "timestep too small" in
* the replica's QK, 1.3 us after EN. 1e-10 carries it and moves no figure.
option method=gear reltol=1e-4 gmin=1e-10
tran 20n 251u 0 20n

* transimpedance from the step
let vd = v(outp)-v(outn)
meas tran v_final find vd at=250u
meas tran v_before find vd at=250.49u
meas tran v_after find vd at=250.502u
let zt_step = (v_after-v_before)/5u

* a dead or inverted channel reads as 1 mohm, so every figure still prints
let zt_step = zt_step*(zt_step gt 1e-3)+1e-3*(zt_step le 1e-3)
let zt_step_dbohm = db(zt_step)

* last time outside 10 uA of the final value
let band  = 10u*zt_step
let early = time lt 250u
let out   = abs(vd-v_final) gt band
let t_out = vecmax(time*out*early)
let settle_us = (t_out-1u)/1u
if settle_us lt 0
  let settle_us = 0
end
let final_ua = v_final/zt_step*1e6
echo "settle_us = $&settle_us"
echo "final_ua = $&final_ua"
echo "zt_step_dbohm = $&zt_step_dbohm"
.endc
.end
