=====================================
Design review
=====================================

1. Findings
===========

The plan of the channel was reviewed before design work by reviewers who had
only the specification and the plan. Each finding below is a failing case
worked by hand from the plan and the kit's model cards. The table gives the
fix and the bench row or run of this project that covers it. Rows are those
of signoff/channel.toml, run by ``signoff run signoff/channel.toml`` on the
schematic netlists, and every figure quoted here is from that run or from the
sizing sweep, also on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Q1's current set by the load resistor alone follows VCC minus two
       V_BE and falls to about 1.2 mA at ss_cold, so the channel drops to
       about 6.6 GHz.
     - blocks bandwidth
     - An sg13_hv pmos source (MP) sets most of Q1's current, and the sweep
       runs at tt, ss_cold and ss_hot.
     - row bandwidth at ss_cold and ss_hot; ``make sweep``
   * - R2
     - Followers ahead of a cascoded driver leave its tail at 0.1 to 0.3 V at
       ss_cold, where an 8 mA tail saturates.
     - blocks gain, bandwidth, eye
     - The driver is fed directly from the post-amplifier, with no followers
       and no cascode.
     - rows transimpedance, bandwidth, eye_height at ss_cold
   * - R3
     - With V_BE taken low, Q2 sits near 1.5 V at ff_cold and near 2 V when
       e is pulled down by overload or start-up; a DC-only check misses it.
     - blocks vce
     - Q2 is cascoded by Q2c, and the vce bench takes the maximum over the
       start-up transient and a full-extinction PRBS7 burst.
     - row vce at ff_cold, 0, 200 uA and 1 mA
   * - R4
     - With EN low or IREF missing each half self-biases through its load,
       and Q1c sees 2.57 V.
     - risks vce, standby power
     - EN opens an sg13_hv pmos header that feeds every block from vccs.
     - row vce (EN-low operating point); vce_noiref_v printed by the vce
       bench
   * - R5
     - A weak-inversion integrator slews from a discharged state to the
       operating point in 100 to 230 us and winds up beyond the sink's range.
     - blocks startup
     - The integrator is preset to the dark point until the bias settles,
       clamped at the top of the sink range, and slews in about 30 us.
     - row startup at 0, 200 uA and 1 mA
   * - R6
     - The sink conductance grows with the photocurrent, so an 80 kHz cutoff
       becomes about 280 kHz at ff_cold with 200 uA.
     - blocks low_cutoff
     - The design point is ff_cold at 200 uA, and the sink is split with at
       least 1 kohm on the low-noise device.
     - row low_cutoff at 0 and 200 uA, every corner
   * - R7
     - A single sink with little degeneration and an unbypassed follower at
       its base add about 0.6 uA of noise.
     - loses noise stretch
     - Split sink, 2 kohm on the low-noise device, cap_cmim bypass at each
       sink base.
     - rows noise and noise_stretch
   * - R8
     - Model poles taken from the tia alone read 11 GHz against the
       channel's 9.5 GHz.
     - blocks model_bandwidth
     - The poles are fitted to the product of tia_pair, postamp and driver,
       each with its next stage as load.
     - row model_bandwidth; the model is not built yet and the row is
       listed in signoff/pending
   * - R9
     - The sweep reached Nx 16, beyond the model's Nx 1 to 10.
     - minor
     - Devices above Nx 10 are parallel instances (Q1a and Q1b, Nx 5 each).
     - ``make sweep``; xschem/tia.sch

2. Second review
================

A second reading of the plan found two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The start-up row measures settling against the output's own final
       value, so a channel stuck in limiting (a sink that stops short of the
       mean) or a bias that never starts passes it.
     - hides a dead channel
     - The start-up bench also prints the final output, input-referred, and
       the transimpedance of a 5 uA step at the end of the run, each held by
       a row of the project's own. The planted fault clamp_resistor_decade
       (the integrator clamp sits near the dark point) passes the start-up
       row at tt in 12.8 us and fails startup_final. It replaces
       sink_divider_decade, whose divider no longer exists (Design failures,
       section 3.4).
     - rows startup_final and startup_gain; fault clamp_resistor_decade
   * - S2
     - With the pmos source feeding x, A0 is above 60 and the TIA loop has
       about 26 degrees of margin with 60 fF at x.
     - blocks tia_phase_margin
     - RS (400 ohm) and CS (2.4 pF) bring the RF load of x to 235 ohm and
       the gain at 1 GHz near 21, and MP feeds the cascode node k through
       RKP, away from x.
     - row tia_phase_margin (47.6 degrees at worst, ss_cold, in the first
       channel; now finding T4)

3. Review of the first channel
==============================

The findings below were measured on the schematic netlists of the first
channel (the commit that first met every row) and at the crossed corners
(Crossed corners, section 1). Figures after the fix are
from ``signoff run signoff/channel.toml``, with tia_pair as its extracted
layout and the other blocks as schematics, unless a scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - V_CE above 1.5 V at crossings: node k of the signal tia at 1.53 V
       (ss_cold_hv, 1 mA burst), bias Q7 standing at 1.51 V and post-amplifier
       Q2 at 1.57 V (ff_hot_hv, 1 mA burst), and only 11 mV of margin at
       ff_cold.
     - blocks vce
     - The overload clamp follows k through 2 and 6.6 kohm instead of 5.9 and
       19.5 kohm. RC7 takes 0.32 V off bias Q7. The post-amplifier and the
       driver are cascoded. Largest V_CE now 1.353 V at ff_cold, 1.462 V at
       ss_cold at 2.625 V and 1.419 V at ff_cold at 85 C (CI run of
       signoff/channel.toml, extracted pair, 1 ps burst step).
     - row vce; own rows vce_cold_high_supply and vce_hot
   * - T2
     - The unjudged IREF-missing transient stopped with "timestep too small"
       at ff_hot_hv and voided the judged V_CE figures of the same run.
     - voids vce
     - The case has its own deck (vce_noiref.sp) that ramps the supply with
       EN tied high. The supply header now stays off while no reference
       current flows, so the largest V_CE with IREF open is 0.11 V.
     - own row vce_no_reference at every corner
   * - T3
     - The sink range followed the process: the clamp stopped the sink short
       of 1 mA at hbt_slow_hot (startup_final 34 uA), sat near 2 mA at tt,
       and the loop ran out at 1.15 mA mean at ss_hot.
     - blocks startup at a crossing
     - The sinks return through MSL, a 31:1 copy of a diode fed from one vbp
       unit, so their sum stops near 1.45 mA. The clamp tracks the sink
       through replicas of the level shift. Scratch DC sweeps of the mean give
       a range of at least 1.30 mA and a clamp of 1.40 to 1.50 mA at every
       locked and crossed corner.
     - corner hbt_slow_hot in signoff/channel.toml with rows startup_final
       and startup_gain
   * - T4
     - TIA loop margin 47.6 degrees at ss_cold and 46.0 degrees at
       hbt_fast_cold before any drawn capacitance, about 2 dB of peaking,
       and 35 % overshoot of a lone bit.
     - risks tia_phase_margin after extraction
     - CF across RF adds a loop zero. It was 4.9 fF on the schematic (58.3
       degrees) and is 9 fF on the extracted pair, which lost about 10
       degrees to its wiring (Design failures, section 7.6). Margin now 56.2
       degrees at worst, peaking 0.60 dB at worst.
     - row tia_phase_margin in both configurations; own row peaking
   * - T5
     - The transfer dipped 0.7 to 1.1 dB between 300 kHz and 60 MHz from the
       self-heating of the output stages.
     - degrades group delay
     - The output pairs are cascoded, so their dissipation moves little with
       the signal. The ac analysis of ngspice gives the self-heating term the
       wrong sign, so the real effect is a rise (Design failures, section
       3.3). It fell from 1.07 to 0.41 dB at tt (transient lock-in, scratch).
       The ac bench still prints dip_db, 0.4 dB at worst.
     - figure dip_db of the ac bench, printed; no row, because the ac
       analysis reads it with the wrong sign
   * - T6
     - Transimpedance 60.5 dBohm with HBTs slow and passives fast
       (hbt_slow_hot).
     - 1 % margin on transimpedance
     - The post-amplifier gain comes from a larger RL. The worst
       transimpedance is now 63.65 dBohm at hbt_slow_hot and 66.35 dBohm at
       the locked corners.
     - row transimpedance, run at hbt_slow_hot as well
   * - T7
     - The replica half adds as much noise as the signal half, and the
       channel missed the noise stretch goal by 2 nA.
     - loses noise stretch
     - RXF (264 ohm) and CXF (1.95 pF to vee) filter the replica output at
       310 MHz. Supply rejection is no worse at any frequency (0.3 to 3 dB
       better, scratch ac with the stimulus on the supply, tt), and the offset
       improved. Noise now 0.939 uA at worst.
     - rows noise and noise_stretch; rows offset
   * - T8
     - The reference mirror of bias is a feedback loop whose stability was
       shown nowhere.
     - unshown stability
     - The loop is opened between Q1 and Q9 (ports ref_c, ref_d of bias,
       joined in channel), and bias_loop.sp measures it with Tian's probe.
       Margin 71.5 degrees at worst.
     - own row bias_loop_phase_margin
   * - T9
     - The model's only limit was a symmetric one at the output, which keeps a
       2 mApp eye open. A run of the review on the schematic at tt closed the
       eye between 1 and 1.5 mApp. In the overload record (2 mApp burst at
       1 mA) the extracted pair puts 48 of 254 burst bits wrong at tt, and
       its output then stands about 145 mV positive and needs 64.4 ns until
       every bit is 15 mV clear of 0 V (``make overload``, tt).
     - model claims what the transistors do not do
     - The model's input stage takes its range and input node swing from a
       transfer over 0 to 2 mA at each corner. Beyond the range the excess
       charge piles up on the input node and must be carried off before the
       stage lets go, the stage's slow nodes pull on after that, and the
       sinks lose current while the input is overdriven low and recover in
       50 ns. These three effects were fitted once at tt to the transistors'
       record. Without the offset, as the transistors run it, the model at tt
       gives a closed eye (-405.4 mV), 27 wrong bits and 65.1 ns of
       recovery (model bench; Datasheet, section 9).
     - own rows model_overload_closed and model_overload_recovery at every
       corner; ``make overload`` for the transistors at tt
   * - T10
     - The xschem sheets were grids of devices joined by net labels alone,
       which no reviewer could follow.
     - unreadable schematics
     - Every leaf sheet is drawn as a circuit, with wires, the signal left to
       right and the supplies at top and bottom. Labels remain on ports and
       on port nets at bulk and bias pins, and internal nets keep their
       names through wire labels. The netlists written from the new sheets
       hold the same device lines as before, sorted, and netgen found each
       old and new cell netlist to match uniquely (one comparison at the
       redraw, not repeated in CI).
     - ``make netlist``; LVS of the drawn pair against the redrawn tia and
       tia_pair sheets (``signoff run signoff/tia_pair.toml``)

The driver is now cascoded, which reverses the fix of R2. Its tail still sits
at 0.97 V at ss_cold, because the pair is fed 0.43 V below vccs.

4. Review of the signed-off channel
===================================

The signed-off channel, with tia_pair extracted, was reviewed by reading its
netlists, benches and waveforms and by runs that the project's own benches did
not make. The findings and their fixes are below. Figures after the fix are
from ``signoff run signoff/channel.toml`` (tia_pair extracted, the other
blocks schematic) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The noise row is judged in the dark and at 25 uA only. At ss_hot the
       input noise is 1.116 uA at 200 uA and 1.846 uA at 1 mA, where the
       high-current sink QSB gives 47 % of the output noise power, and the
       datasheet gave a single figure.
     - misleads a user
     - A table of the noise over mean photocurrent at every corner at 85 C,
       with the photodiode's own shot noise beside it, is in the datasheet
       (``make noise-table``). An own row holds the noise at 200 uA. More
       degeneration of QSB lowered the noise at 1 mA by up to 19 % but cost
       sink range and start-up time, so QSB is unchanged (Design failures,
       section 2.12).
     - own row noise_200u at every corner; the noise table
   * - D2
     - The replica output filter held xr to ground above 310 MHz, so supply
       ripple on the signal half was no longer cancelled: 909 uA/V referred
       to the input at 5 GHz at tt.
     - erodes margin, misleads a user
     - The filter is removed, because no return of CXF follows how x moves
       with the supply. RS returns to vee, and RQ with CQ filter the supply
       of RC in each half (Design failures, sections 2.10 and 2.11). tia_pair
       is redrawn. The replica's noise is no longer filtered, so the noise
       stretch goal is missed. The datasheet gives the curve and a ripple
       limit.
     - own row supply_rejection at every corner (supply bench, worst from
       1 MHz to 5 GHz; the worst to 10 GHz printed)
   * - D3
     - ngspice's ac analysis gives the self-heating term the wrong sign, so
       the bandwidth was read against a 100 MHz level that sits below the
       true low-frequency level.
     - erodes a margin
     - The ac bench locks in on a 3 MHz tone in a transient and takes the
       larger of that level and the 100 MHz value as the reference of
       bw_ghz (Design failures, section 3.9). ss_hot then read 6.95 GHz, and
       a larger peaking capacitor in the post-amplifier restored it
       (section 5.9 there).
     - rows bandwidth and bandwidth_stretch
   * - D4
     - The offset-loop bench ran in the dark only.
     - minor
     - The bench takes the mean photocurrent of the locked row, at 0,
       200 uA and 1 mA. Its operating point at 1 mA and ff_cold needs a
       200 us transient (Design failures, section 3.11).
     - row offset_loop_phase_margin
   * - D5
     - The extraction merges the drawn Q1a and Q1b into one device with one
       mismatch draw, so the extracted offset is pessimistic for Q1.
     - minor here
     - The datasheet says so among its known limitations. Matched arrays
       drawn later carry an emitter resistor on each instance.
     - datasheet, section 10
   * - D6
     - The model's block runs held the sink drive with an ideal source
       between offset_loop and tia_pair.
     - minor
     - The block runs hold the integrator node of offset_loop with 1 F, so
       the sink follower stays in the path. The deck checks that the node is
       held (Design failures, section 8.5).
     - model bench
   * - D7
     - The noise bench's operating point failed at tt, 85 C and 200 uA.
     - blocks the row of D1
     - The noise bench starts its input at 0.79 V, between the hot and the
       cold V_BE. Every corner converges at 0, 25 uA, 200 uA, 500 uA and
       1 mA at 85 C (Design failures, section 3.8).
     - own row noise_200u; the noise table
   * - D8
     - A supply-ramp transient at the crossing ff_hot_lv ended with almost
       no transimpedance, which could be a second stable state.
     - unconfirmed
     - The start-up bench was run at the seven crossings at 0, 200 uA and
       1 mA, and at ff_hot_lv also on the two mismatch samples that lose the
       DC operating point. Every run starts with the full transimpedance. A
       supply ramp with EN high cannot be simulated, so the datasheet asks
       for EN after VCC (Design failures, section 3.10).
     - Crossed corners, section 6
   * - D9
     - The README repeated the datasheet, banner forms differed, every pin
       of tia_pair was an iopin, and channel_open had one-letter loop-break
       ports.
     - minor
     - A short README, one banner form in every source file, pins drawn by
       direction, and whole-word loop-break ports.
     - reading
   * - D10
     - The README's first command failed on a fresh clone, because the eye
       target did not build the layout, and CI never ran it.
     - blocks the main job for a new user
     - The eye target builds the layout, and .ci/run runs the README's
       first command before its test command.
     - .ci/run

5. Review of the repaired channel
=================================

The channel after the repairs of section 4 was reviewed in the same way, from
a clean clone's CI run, the benches' logs and waveforms, and runs that the
project's benches do not make. The findings and their fixes are below.
Figures after the fix are from ``signoff run signoff/channel.toml`` at commit
877b8ae (tia_pair extracted with its MOS fingers merged, the other blocks
schematic) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The burst of the vce bench at ff_cold and 1 mA started from ngspice's
       transient fallback, 193 mV off 0 V at the output, so its V_CE was
       judged on a state that the channel never reaches in operation.
     - voids a figure
     - The bench prints the output at the start of the burst, referred to
       the input through the 100 MHz transimpedance, and an own row holds it
       within 10 uA. With the merged extraction the operating point at the
       burst's start converges by gmin stepping, and the burst starts at
       0.43 uA at worst (ff_cold, 1 mA). The vce bench no longer has a
       fallback note. The crossing fs_cold was not rerun.
     - own row vce_burst_start
   * - F2
     - CI's cost depended on the machine, and a 2-core machine of the slower
       speed would need about 145 minutes, past CI's limit, before the LA.
       The extraction wrote every MOS finger of tia_pair as a device.
     - blocks landing on a small machine
     - The benches run tia_pair from its extraction with the parallel
       fingers merged (``make extracted``), the eye is taken after 2 ns of
       pattern, the dark runs of the vce burst take a coarse step and the
       model's PRBS31 record takes 20 steps a bit (Design failures, sections
       6.7 and 8.6).
     - ``time bash .ci/run`` on a clean clone (README, section 3)
   * - F3
     - The bandwidth keeps 0.8 % at ss_hot and the peaking 0.08 dB at
       ss_cold, while the transimpedance keeps 3.7 dB and the noise 22 %.
     - erodes margin
     - Not repaired yet. The trade of transimpedance and noise for bandwidth
       in the TIA core follows the first cut of the limiting amplifier.
     - rows bandwidth, peaking, transimpedance and noise
   * - F4
     - Removing the replica filter raised the input noise at 85 C (1.216 uA
       dark at ss_hot against 0.890 uA), so noise and supply rejection trade
       through the replica filter.
     - erodes margin
     - Not repaired yet. A supply for the TIA core that x does not follow is
       planned with the channel's next repairs, after the limiting amplifier.
     - rows noise, noise_200u and supply_rejection
   * - F5
     - The pending row of CI's CPU time gave one machine's figure and said
       that the cause was not found.
     - misleads a reader
     - The cause is in Design failures, section 6.7, and the README gives
       the CPU time of the last clean run, measured with nothing else
       running. The row is removed, because that run is within 150
       CPU-minutes.
     - README, section 3

6. Review of the limiting amplifier plan
========================================

The plan of the limiting amplifier (LA) was reviewed before design work by
one reviewer who had only the specification and the plan, and the plan and
the locked rows carry every fix. The table names each finding with the row
or run that now covers it. Rows are those of signoff/limiter.toml, and the
figures are from ``signoff run signoff/limiter.toml`` at commit 2c7f63f (the clean-clone CI run), with
the LA as schematic netlists and tia_pair extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A buffer follower ahead of the LOS rectifier left the rectifier's
       tail at about 0.47 V at ss_cold and put 1.87 V across a rectifier
       collector at ff_cold.
     - erodes margin, blocks la_vce
     - The rectifiers are emitter-coupled followers directly on the tap,
       with no buffer, four instances a side, each with its own emitter
       resistor. The tap is now the second stage's output (L4). The largest
       V_CE of any LA transistor is 1.428 V at ff_cold, and the lowest tail
       of los_detector sat at 0.70 V at ss_cold in a block run of the cell
       on the schematic.
     - la_vce at ff_cold; los at every corner
   * - L2
     - An assert of 11 mVpp with 3 dB of hysteresis would deassert above
       the 15.2 mVpp that 10 uApp gives at the channel's lowest
       transimpedance, so LOS would stay asserted on live data.
     - a functional fault no row saw
     - The lock holds the assert to 6 to 12 mVpp and the hysteresis to 2 to
       4 dB. The threshold is a resistor string fed from a replica of the
       transconductance pair, and the hysteresis a switched tap of that
       string. Not met yet: the string cannot reach the threshold at the
       second stage's output, and the assert lies near 2.2 mVpp at tt,
       while ss_hot and ff_cold lose their operating point (signoff/pending,
       Design failures, sections 9.9 and 9.10).
     - los_assert, los_hysteresis at every corner
   * - L3
     - A 10 mA driver tail gave at most 500 mVpp against the 600 mVpp
       target.
     - erodes margin
     - The driver's tail is 12 mA. The swing is 614 to 664 mVpp over the four
       corners and the LA draws 30.4 mA at tt.
     - own rows la_swing and la_supply_current
   * - L4
     - The tap after the first stage carries the second stage's offset, 13
       to 15 % sigma over mean on a DC assert level against the 9 % row.
     - blocks los_assert_spread
     - los_dc ramps its DC input in both polarities and takes the mean of
       the two trip magnitudes, with the LA loop held where each sample's
       closed loop put it. The design found a second cause that the plan
       had not counted: at the first stage's output the threshold is only
       about 21 mV a side, where an emitter-coupled rectifier is
       square-law, so the rectifiers' own mismatch was 25 to 30 % of the
       level. The tap moved to the second stage's output (Design failures,
       section 9.2). Not measured yet: with the present threshold the DC
       trip lies at the end of los_dc's ramp (signoff/pending).
     - los_assert_spread
   * - L5
     - A start-up with 10 Gb/s data would need about 100 CPU-minutes a
       corner to cover the channel's offset loop, and 69 CPU-hours for the
       full limit.
     - blocks la_startup and the CI budget
     - rx_startup and the start-up of la_vce feed a 50 uApp square wave of
       1 MHz with 100 ns edges, which both loops average as they average
       data, and rx_eye judges the eye. Settling 23.8 to 35.8 us over the four
       corners.
     - la_startup at every corner

7. Faults found after sign-off
==============================

P1 was found in a power-down run after the LA had landed. Its
figures are from the vce and la_vce benches with the power-down added, run
on the circuit of commit 7bf14e4 at ff_cold and 200 uA (tia_pair extracted,
the other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - EN falling at ff_cold released vbn before vccs drained: V_CE 1.94 V
       in the channel, 2.62 V in the LA.
     - blocks vce, la_vce
     - M9's gate is the NOR of EN and vccs.
     - rows vce and la_vce, power-down runs
   * - P2
     - Loaded with the LA as in the receiver, the channel gave 6.98 GHz at
       ss_hot and 200 uA (ac bench, commit a7fd26d, extracted pair).
     - row bandwidth
     - RF 740 ohm, CD 9.6 um square; the ac bench loads the LA.
     - row bandwidth
