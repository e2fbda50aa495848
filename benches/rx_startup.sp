* ============================================================================
* rx_startup.sp - receiver settling from EN rising with a square-wave input
* ============================================================================
.include netlist/receiver.sp
.include benches/rx_harness.inc

* EN rises at 1 us. Both offset loops average a 1 MHz square wave with
* 100 ns edges as they average data, and a run of data would cost a thousand
* times the points. The run ends at 61 us to stay within 5 CPU-minutes, so a
* receiver that settles after about 55 us reads as never settled and fails.
ven     enx  0    pwl(0 0 1u 0 1.0001u {vdd})
ipd     vcc  pda  pulse({iavg-iamp/2} {iavg+iamp/2} 1.5u 100n 100n 400n 1u)
xdut    in doutp doutn los iref iref_la en vcc 0 receiver


.control
set num_threads=1
* With the default truncation tolerance the first stage's self-heating model
* stopped the run at ff_cold as its inputs switched, so trtol is 3.
option method=gear reltol=1e-4 trtol=3
tran 10n 61u 0 10n

* differential output and LOS for the settling script
let vd = v(doutp)-v(doutn)
let flag = v(los)
set wr_singlescale
set wr_vecnames
wrdata rx_startup.txt vd flag
.endc
.end
