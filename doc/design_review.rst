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
       a row of the project's own. The planted fault sink_divider_decade
       (QSB never turns on) passes the start-up row at ff_cold with 2 us and
       fails startup_final at every corner.
     - rows startup_final and startup_gain; fault sink_divider_decade
   * - S2
     - With the pmos source feeding x, A0 is above 60 and the TIA loop has
       about 26 degrees of margin with 60 fF at x.
     - blocks tia_phase_margin
     - RS (400 ohm) and CS (2.4 pF) bring the RF load of x to 235 ohm and
       the gain at 1 GHz near 21, and MP feeds the cascode node k through
       RKP, away from x.
     - row tia_phase_margin (47.6 degrees at worst, ss_cold)
