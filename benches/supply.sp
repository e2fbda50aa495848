* ============================================================================
* supply.sp - rejection of VCC ripple, referred to the input
* ============================================================================
.include netlist/channel.sp

* ripple on the channel's VCC alone
vcc     vcc   0    dc {vdd} ac 0

* photodiode, reference and enable from a clean supply, so that no ripple
* enters through the photodiode capacitance
vclean  clean 0    {vdd}
cpd     clean pda  0.25p
rpd     pda   in   10
iref    clean iref 100u
rref    clean iref 1meg
ren     clean en   1k
ipd     clean pda  dc {iavg} ac 0

rload   outp  outn 100
xdut    in outp outn iref en vcc 0 channel

* The operating point of the HBT self-heating model can diverge to NaN at the
* input; a start value one V_BE up avoids it.
.nodeset v(in)=0.82

.control
set num_threads=1

* differential output from 1 V of ripple, then the transimpedance
alter vcc acmag=1
ac dec 40 1e6 10e9
alter vcc acmag=0
alter ipd acmag=1
ac dec 40 1e6 10e9

* input-referred rejection in uA/V
let out_v   = abs(ac1.v(outp)-ac1.v(outn))
let zt      = abs(v(outp)-v(outn))
let psr_uav = 1e6*out_v/zt
meas ac psr_1meg_uav   find psr_uav at=1e6
meas ac psr_100meg_uav find psr_uav at=100e6
meas ac psr_1g_uav     find psr_uav at=1e9
meas ac psr_5g_uav     find psr_uav at=5e9
meas ac psr_grid_uav   max  psr_uav from=1e6 to=5e9
meas ac out_5g_vv      find out_v   at=5e9

* The grid has no point at 5 GHz, so the interpolated end value joins the
* maximum over the grid.
let psr_max_uav = psr_grid_uav
if psr_5g_uav > psr_grid_uav
  let psr_max_uav = psr_5g_uav
end
echo "psr_max_uav = $&psr_max_uav"
let psr_10g_max_uav = vecmax(psr_uav)
echo "psr_10g_max_uav = $&psr_10g_max_uav"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata supply.txt psr_uav out_v zt
.endc
.end
