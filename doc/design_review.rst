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
