=====================================================
easylight-tia: 10 Gb/s receiver front end
=====================================================

1. Description
==============

easylight-tia is the analog front end of a 10 Gb/s optical receiver, delivered
as hard IP on IHP SG13G2. It converts the current of a PIN photodiode (0.25 pF
with 10 ohm in series) into a differential voltage for the 100 ohm input of
the limiting amplifier that follows on the same die, with at least 60 dBohm
and 7 GHz at every corner of the specification. The limiting amplifier, with
its loss-of-signal detector, is described in section 12.

The input stage is a shunt-feedback amplifier built from a cascoded npn13G2
common emitter and an emitter follower, with an rppd feedback resistor of
740 ohm and a small cap_cmim across it. A matched replica of the stage, whose
input carries a 0.25 pF cap_cmim in place of the photodiode, makes the pair
pseudo-differential. Its output goes unfiltered to the post-amplifier, so
that ripple on VCC cancels between the halves. An offset loop senses the
output and sinks the mean photocurrent at
the signal input, so the output rests at 0 V differential, which is the
decision threshold of the next stage. A cascoded post-amplifier and a
back-terminated cascoded driver follow. The sink current is limited near
1.45 mA, and the offset loop's integrator is clamped where the sink reaches
its limit.

The block diagram below shows the signal path and the offset loop.

::

            +---------------- offset_loop (sg13_hv error amplifier, cap_cmim) <-----+
            | vsink                                                                  |
  PD   IN   v                                                                        |
 ---->--[ tia, signal half  ]--xs------------->+----------+   +----------------+  OUTP/OUTN
        [ tia, replica half ]--xr-------------->| postamp  |-->| driver, 50 ohm |--+--> 100 ohm
         (0.25 pF cap_cmim)                     +----------+   +----------------+
  IREF, EN --> [ bias: reference, cascode and sink biases, EN buffer, supply header ]

The pair of input stages (tia_pair) is drawn, and the other blocks are
schematics. Unless a section names another source, every figure in this
datasheet comes from ``signoff run signoff/channel.toml`` with tia_pair as its
extracted layout (capacitance) and postamp, driver, offset_loop and bias as
schematic netlists with estimated wire loads. The ac bench, which gives the
transimpedance, bandwidth, low cutoff and peaking, loads the channel with the
limiting amplifier as the receiver joins them; the other benches of the
channel load it with an ideal 100 ohm. From commit 877b8ae on, the
extracted tia_pair is simulated with its parallel MOS fingers merged into
devices with m (``make extracted``), which halves the time of a transient.
The eye bench at tt gave 105.7 mV and 1.35 ps with both netlists. Figures of the real-number model
are marked as such.

2. Pins
=======

The channel has the pins listed below. Levels are the operating points of the
levels bench over the five corners of section 4.

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Pin
     - Type
     - Function
   * - IN
     - input
     - Photodiode anode. The node rests one V_BE above VEE (0.79 to 0.88 V).
       The cathode goes to a filtered bias (section 8.1).
   * - OUTP, OUTN
     - output
     - Differential output, 50 ohm back-terminated on each side, DC-coupled.
       A photocurrent above the mean drives OUTP above OUTN. The common mode
       sits 0.21 to 0.26 V below VCC.
   * - IREF
     - input
     - Reference current of 100 uA into the pin. The pin sits at 1.69 to
       1.91 V.
   * - EN
     - input
     - Enable, a static CMOS level referred to VCC. High turns the channel
       on; low opens the supply header of every block (standby).
   * - VCC
     - supply
     - 2.5 V plus or minus 5 %.
   * - VEE
     - supply
     - Ground.

3. Device stress
================

The npn13G2 of the kit is held to at most 1.5 V from collector to emitter.
The vce bench takes the largest V_CE of every npn13G2 of the channel over
the EN-low operating point, the start-up, settled operation, EN falling
through 1 kohm with 10 ns and 1 us edges and rising again, and a 2 mApp
burst at 1 mA. It is 1.354 V at ff_cold (2.625 V, -20 C) and 1 mA, in the
start-up run, 1.445 V at the slow corner at 2.625 V and -20 C, and 1.420 V
at the fast corner at 2.625 V and 85 C. The la_vce bench takes the same
cases for the LA in the receiver, with a restart after 3 us of EN low, and
gives 1.428 V at ff_cold. EN falling takes no device above its level in
operation, because each bias instance releases its references only once
its switched supply has drained below 0.7 to 0.8 V. The burst starts from
the settled channel, at most 0.43 uA off 0 V referred to the input (own
row vce_burst_start). These figures are from the signoff runs of
signoff/channel.toml and signoff/limiter.toml in the clean-clone CI run at
commit c8827e0, with tia_pair extracted and the other blocks as schematics.
With IREF open and EN high during power-up it stays at 0.114 V, because the
supply header stays off while no reference current flows. The mean
photocurrent must stay at or below 1.3 mA, the least sink range found over
the locked and crossed corners.

4. Operating conditions
=======================

The IP is specified over the conditions below. The corners of the sign-off
combine them with the kit's process corners.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VCC
     - 2.375
     - 2.5
     - 2.625
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Mean photocurrent
     - 0
     -
     - 1
     - mA
   * - Signal for the eye figures, peak to peak
     -
     - 50
     -
     - uA
   * - Reference current into IREF
     -
     - 100
     -
     - uA
   * - Load, differential
     -
     - 100
     -
     - ohm
   * - Photodiode capacitance, series resistance
     -
     - 0.25, 10
     -
     - pF, ohm
   * - Ripple on VCC, rms, 1 MHz to 1 GHz
     -
     -
     - 4.3
     - mV
   * - Ripple on VCC, rms, 1 to 5 GHz
     -
     -
     - 1.3
     - mV

The ripple limits keep the input-referred current of the ripple at 90 nA
rms, one tenth of 0.9 uA rms, which lies below the dark input noise at every
corner (1.09 to 1.25 uA at 85 C, section 5). The input-referred rejection is
at most 20.6 uA/V from 1 MHz to 1 GHz (ff_cold) and 67.7 uA/V from 1 to 5 GHz
(hbt_slow_hot, at 5 GHz), from the supply bench at commit e970685 on the
extracted pair (section 6),
and 90 nA divided by each gives the limit. Ripple on the photodiode's
cathode is a separate matter (section 8.1).

The corners are tt (2.5 V, 27 C), ss_hot (ss at 2.375 V and 85 C), ss_cold
(ss at 2.375 V and -20 C) and ff_cold (ff at 2.625 V and -20 C), all with the
resistors, capacitors and HBTs at their matching corner, and hbt_slow_hot
(tt MOS, slow HBTs, fast resistors and capacitors, 2.375 V, 85 C). Seven more
crossings were run outside CI (Crossed corners).

5. Electrical characteristics
=============================

.. include:: characteristics.rst

The table below gives the figures of the levels bench, which the own rows
output_common_mode and standby_current judge at 200 uA, at the five corners
(levels bench in the CI run at commit e4d787e, tia_pair extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
   * - Supply current, EN high
     - 21.98
     - 23.14
     - 23.78
     - mA
   * - Standby current, EN low, reference current not counted
     - 0.007
     - 0.008
     - 0.027
     - uA
   * - Output common mode below VCC
     - 0.206
     - 0.229
     - 0.256
     - V
   * - IN level
     - 0.791
     - 0.832
     - 0.877
     - V

The output common mode does not move with the photocurrent (0, 200 uA and
1 mA give the same figure to 1 uV), because the offset loop holds the
differential output and the driver's loads set the common mode.

The -3 dB bandwidth is read against the larger of the transimpedance at
100 MHz and the low-frequency level, which a transient lock-in at 3 MHz gives.
The ac analysis of ngspice takes the self-heating of the HBTs with the wrong
sign, and in the transient the low-frequency level lies 0.45 to 0.68 dB above
the 100 MHz value, so that level is the reference at every corner (Design
failures, section 3.9). The ac bench loads the channel with the limiting
amplifier as the receiver joins them: the LA's 100 ohm termination and first
stage behind 30 fF of wiring a side. The termination follows the resistor
corner, so the transimpedance into it lies above that into an ideal 100 ohm
at the wcs corners and below it at hbt_slow_hot. The table gives both levels
and the bandwidth at the five corners, from the ac bench of ``signoff run
signoff/channel.toml`` at commit 9fd21c9 (tia_pair extracted, the other
blocks as schematics). The bandwidth keeps 3.3 % of margin at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 24 20

   * - Corner
     - Photocurrent
     - 100 MHz (dBohm)
     - Low-frequency level (dBohm)
     - Bandwidth (GHz)
   * - tt
     - 0
     - 66.41
     - 66.95
     - 9.26
   * - tt
     - 200 uA
     - 66.41
     - 67.00
     - 9.21
   * - ss_hot
     - 0
     - 66.14
     - 66.63
     - 7.25
   * - ss_hot
     - 200 uA
     - 66.14
     - 66.67
     - 7.23
   * - ss_cold
     - 0
     - 67.83
     - 68.33
     - 8.34
   * - ss_cold
     - 200 uA
     - 67.83
     - 68.38
     - 8.31
   * - ff_cold
     - 0
     - 66.54
     - 67.12
     - 11.74
   * - ff_cold
     - 200 uA
     - 66.53
     - 67.22
     - 11.65
   * - hbt_slow_hot
     - 0
     - 62.71
     - 63.16
     - 8.11
   * - hbt_slow_hot
     - 200 uA
     - 62.70
     - 63.20
     - 8.08

The input noise grows with the mean photocurrent. The specification's row
judges it at 0 and 25 uA and the own row noise_200u at 200 uA, each at most
1.6 uA at 85 C. At 500 uA it lies at 1.67 to 1.80 uA and at 1 mA at 1.92 to
2.06 uA, above that limit, which no row judges there. At those currents the
photodiode's own shot noise, 1.12 and 1.58 uA, is of the same size.

.. include:: noise_table.rst

6. Typical curves
=================

The transimpedance against frequency at the five corners, at 200 uA, is shown
below (``make plots``, from ``signoff sim`` of the ac bench). The low corner
is set by the offset loop and moves with the photocurrent, which sets the
sinks' conductance.

.. image:: zt_corners.png

The rejection of ripple on VCC, referred to the input, is shown below at the
five corners at 200 uA (``make supply``, supply bench). The ripple is on VCC
alone, while the photodiode's cathode, IREF and EN are fed from a clean
supply. The two halves cancel the ripple below 1 GHz. Above it the figure
rises as the TIA loop runs out of gain, and the input capacitances of the two
halves, which follow different corners, no longer match.

.. image:: supply_rejection.png

The input noise density at 85 C is shown below for tt and for the corner with
the highest integrated noise (``make plots``, noise bench, estimated from
.noise).

.. image:: noise_density.png

The PRBS7 eyes at 10 Gb/s and 50 uApp about 200 uA are shown below at tt and
at the corner with the smallest eye (``make plots``, eye bench).

.. image:: eye_tt.png

.. image:: eye_worst.png

The eye of the model's 2^16-bit PRBS31 record at tt, with the model's noise
and its offset of mean plus 3 sigma, is shown below (``make records``, model
only). It was drawn before the repairs of the design review (Design review,
section 4) and not again.

.. image:: model_prbs31_eye.png

The overload record at tt, on the transistors and on the model, is shown
below (section 9).

.. image:: overload_record.png

7. Real-number model
====================

7.1 Equations
-------------

model/tia_model.sv is a SystemVerilog model in real numbers, run in Icarus
Verilog. It takes the photocurrent in amperes and gives the differential
output in volts, one update a step of 2 ps (50 a bit) in the step and
overload records and 5 ps (20 a bit) in the PRBS31 record. Its equations, in
the order in which they run, are these.

- i_error = photocurrent + noise - i_loop + i_droop is the net current into
  the input node.
- The input stage passes i_error within its range (I_NEG_A out of the input
  to I_POS_A into it). Beyond the range the excess charge piles up on the
  input node (C_IN_F), up to the node swing of the transfer (V_IN_HIGH,
  V_IN_LOW), and the stage stays at its limit until that charge has been
  carried off. After an overdrive out of the input the stage is pulled
  further for MEMORY_TAU_S (MEMORY_A), and the sinks lose current at
  DROOP_RATE, which recovers with DROOP_TAU_S.
- A pole pair (F_NATURAL_HZ, DAMPING) with unit DC gain is updated exactly
  for an input held over the step, so the step size does not move the
  bandwidth.
- The output is ZT_OHM times the pole pair's output, limited by a tanh with
  the limits V_HIGH and V_LOW.
- The offset loop integrates the limited output with the corner F_LOW_HZ
  until its mean is ZT_OHM times OFFSET_A, which leaves the offset of the
  transistors at the output.
- The noise is a seeded Gaussian sequence, white, whose density integrates to
  NOISE_RMS_A up to 7.77 GHz. It is an estimate from the .noise analysis of
  the transistors, which are silent in a transient.

7.2 Parameters
--------------

Two command benches of signoff fit the parameters to runs of the extracted
pair and the schematic blocks at every corner, with
``python3 -m easylight.model_bench``. The bench model fits the model and
judges its own bandwidth (section 7.3). The bench model_records fits it
again, adds the noise and the offset, and runs the PRBS31 and overload
records. The two share no results, so a fault that only moves the bandwidth
reruns the first alone. The parameters come from these runs:

- ZT_OHM, F_NATURAL_HZ and DAMPING are fitted in dB to the product of the
  transfers of tia_pair, postamp and driver, each taken with the real next
  stage as its load, from 100 MHz to the 6 dB point (benches/model/blocks.sp).
  The run holds the integrator node of the offset loop with 1 F, so the loop
  stays closed at DC and every block sits at its operating point at 200 uA,
  while the sink follower stays between the loop and the sinks;
- F_LOW_HZ is the low -3 dB corner of the whole channel at 200 uA
  (benches/model/channel.sp);
- V_HIGH, V_LOW and the input stage range come from the transfer of the
  channel over 0 to 2 mA about the 1 mA point (benches/model/transfer.sp);
- OFFSET_A is the end of mean plus or minus 3 sigma further from zero, over
  the operating points of the same 40 seeds and mismatch sections as the
  offset row (benches/model/offset.sp). Each sample's output is referred to
  the input through the nominal 100 MHz transimpedance of the channel run,
  where the offset row takes each sample's own, which halves the cost of a
  sample;
- NOISE_RMS_A is the noise bench at the corner's own temperature and 200 uA,
  integrated from 1 MHz to 7.77 GHz as the noise row does.

OFFSET_A and NOISE_RMS_A are run by the bench model_records only. The bench
model leaves both at zero.

C_IN_F (0.5 pF), DROOP_RATE (6 mA/us), DROOP_TAU_S (50 ns), MEMORY_A (0.4 mA)
and MEMORY_TAU_S (0.5 ns) have no block run. They were fitted once at tt to
the transistors' overload record (section 9) and are used at every corner.

.. include:: model_parameters.rst

7.3 Accuracy
------------

The row model_bandwidth compares the model's -3 dB bandwidth, taken from its
response to a 1 uA step, with that of the transistors' ac run in the model
bench at the same corner, in which the channel drives an ideal 100 ohm.
The step runs without noise and offset, because the ac run has no mismatch.
The difference is at most 0.20 % (ff_cold) in the runs of the table in
section 7.2, made with the extracted pair and the model fitted to it. Both
bandwidths are read against the 100 MHz value, since the model has no
thermal shelf, so the model's own bandwidth at ss_hot (7.55 GHz) lies above
the ac row's 7.23 GHz, which is read against the low-frequency level with
the LA as the load. A
two-pole fit cannot follow the slow dip of the transfer below 100 MHz
(section 10), and the model's transfer is flat there. The record testbench
writes every fifth step; on the tt record this moves the eye height by
0.08 mV and the jitter by 0.1 ps against writing every step (scratch run of
the testbench).

7.4 Use
-------

The model is compiled with ``iverilog -g2012`` from model/tia_model.sv, with
the parameters of a corner set on its instance, and driven by a clock of the
step period (STEP_S). Each rising edge takes the input as held over the step
before it, so the record testbench sets the input to its value at the middle
of each step, half a step before the edge, and takes the parameters as
``-P`` overrides of its own. model/record_tb.sv shows its use and runs the step, the
PRBS31 and the overload records. ``make model`` runs the bench model at tt,
and ``make records`` runs the bench model_records at tt and draws the
pictures of section 6.

8. Application notes
====================

8.1 Photodiode bias
-------------------

The photodiode's cathode is biased from outside the channel, and any ripple
on it reaches IN through the 0.25 pF of the photodiode as a current of
2 pi f C V, with nothing on chip to reject it. A ripple of 1 mV gives 0.16 uA
at 100 MHz and 1.6 uA at 1 GHz, which is above the dark input noise of 1.09
to 1.25 uA (section 5; the ripple current is computed, not simulated). The cathode must therefore be fed through its own
RC or LC filter, apart from VCC of the channel, to below about 0.5 mV of
ripple up to 1 GHz. The benches tie the cathode to a clean VCC.

8.2 Next stage
--------------

The output is DC-coupled and rests at 0 V differential, with its common mode
0.21 to 0.26 V below VCC (section 5). A next stage on the same VCC must
accept an input common mode in that range. The 30 fF of wiring per output
between the channel and the LA (section 5) corresponds to about 150 um,
beyond the channel's own 20 fF (about 100 um). A next stage with more input
capacitance or a longer run costs bandwidth: the LA's input and the 30 fF
together take about 1 % at ss_hot (Design failures, section 5.12).

8.3 Bond wire at the input
--------------------------

The photodiode is off the die, so its bond wire sits in series with IN. The
bondwire bench puts 0.3 nH between the photodiode model and IN
(``signoff sim signoff/channel.toml bondwire --at iavg=200u`` at commit
e970685). The table compares it with the ac bench of the sign-off run at the
same commit, whose curve is read here against the 100 MHz transimpedance, as
the bondwire bench reads it.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Bandwidth, no wire
     - Bandwidth, 0.3 nH
     - Peaking, no wire
     - Peaking, 0.3 nH
   * - tt
     - 9.39 GHz
     - 9.71 GHz
     - 0.83 dB
     - 1.49 dB
   * - ss_hot
     - 7.30 GHz
     - 7.51 GHz
     - 0.76 dB
     - 1.16 dB
   * - ff_cold
     - 11.99 GHz
     - 12.46 GHz
     - 0.87 dB
     - 1.94 dB

The wire resonates with the photodiode and the input capacitance, which
raises the bandwidth and the peaking. With 0.3 nH the peaking exceeds the
project's own 1 dB at the three corners run, so the bond wire must be kept
at or below 0.3 nH, and shorter where the eye's overshoot matters. The eye has not
been run with the wire.

8.4 Enable and power-up
-----------------------

EN high turns the channel on, and the output is within 10 uA (input-referred)
of its final value 59.8 us after EN rises at worst (ss_hot, 1 mA). The
offset loop's integrator is held at its dark point while the bias settles, so
the channel starts with light on its input. With EN low every block loses its
supply and the channel draws 9 to 30 nA. These figures are from the
signoff run of signoff/channel.toml in the clean-clone CI run at commit
c8827e0, tia_pair extracted. A host should hold EN low for at least 25 us
before it raises EN again, because the offset loop's start-up hold re-arms
only as its timing capacitor discharges (section 10).

EN must rise after VCC is within its operating range. The start-up through EN
was run at every locked corner and at the seven crossings (Crossed corners,
section 6), and at the crossing ff_hot_lv also on two mismatch samples whose
DC operating point ngspice cannot find; every run ends with the full
transimpedance. A supply that ramps with EN already high could not be
simulated, because ngspice stops near 1.1 V of VCC (Design failures, section
3.10).

9. Overload
===========

The overload record is one PRBS7 stream at 10 Gb/s about a mean of 1 mA: 254
bits at 50 uApp, a burst of 254 bits from 0 to 2 mA (2 mApp), and 3048 bits
at 50 uApp. Its figures are the eye height and jitter of the burst, the burst
bits on the wrong side of 0 V, and the recovery time, from the end of the
burst until every bit keeps 15 mV on its side of 0 V (half the specification's
30 mV eye). The transistors run it at tt (``make overload``, 27 min); the
model runs it at every corner in the bench model_records, with the offset of
mean plus 3 sigma (section 7.2).

The transistors' overload record and the pictures of both records were made
before the supply-rejection repair of the pair (Design review, section 4),
and before RF and the post-amplifier's peaking capacitor took their present
values (Design failures, sections 5.9 and 5.12), and were not run again. The model's figures of the record in section 5 come from the sign-off
run of the repaired channel.

The table compares the two at tt. The transistors run without mismatch, so
the model is shown both without its offset and with it.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18 12

   * - Figure
     - Transistors
     - Model, no offset
     - Model, 4.5 uA offset
     - Unit
   * - Burst eye height
     - -411.3
     - -405.4
     - -405.4
     - mV
   * - Burst deterministic jitter
     - 95.7
     - 88.1
     - 85.6
     - ps
   * - Burst bits wrong, of 254
     - 48
     - 27
     - 26
     -
   * - Recovery
     - 64.4
     - 65.1
     - 78.5
     - ns
   * - Eye height after recovery
     - 105.8
     - 106.0
     - 91.8
     - mV

Both close the eye during the burst and hold the output off 0 V for tens of
nanoseconds after it. On the transistors the input stage saturates for ones
and cuts off for zeros, and the first bit after a run comes 130 to 750 ps
late, so bits go wrong; the saturated sinks drag the sink drive down, which
leaves the output about 145 mV positive after the burst and recovers with
50 ns (Overload of the transistor-level channel). The model puts about half
as many bits wrong as the transistors (27 against 48), because its input
stage has one charge and one slow pull where the transistors have several
slow nodes, and its burst jitter is 8 % lower. Without the offset its
recovery is within 1 % of the transistors'; the offset of mean plus 3 sigma
adds 13 ns. Once the channel has recovered, the 50 uApp eye about 1 mA is
open again. A full-extinction swing closes the eye between 1 and 1.5 mApp
(a run of the design review on the schematic at tt).

10. Known limitations
=====================

The following are known and are not covered by a row.

- The bandwidth stretch goal of 8 GHz is missed at ss_hot (7.23 GHz at
  200 uA into the LA, against the low-frequency level; section 5), and the
  noise stretch goal of 1.2 uA at ss_hot, ss_cold and hbt_slow_hot (1.26 uA
  at worst), because the replica output is unfiltered so that supply ripple
  cancels, and RF of 740 ohm buys the bandwidth into the LA. At the crossing sf_hot the bandwidth was
  7.51 GHz against the 100 MHz value before the repairs (crossed run on the
  extracted pair), which has not been rerun. The specification's 7 GHz and
  1.6 uA hold at every corner of section 4, the bandwidth by 3.3 % at
  ss_hot.
- The eye closes for a full-extinction swing between 1 and 1.5 mApp, and a
  2 mApp burst needs 64.4 ns of recovery at tt (section 9). Only tt has been
  run on the transistors.
- The ac analysis of ngspice gives the self-heating of the HBTs the wrong
  sign. The ac bench shows a dip of up to 0.4 dB between 300 kHz and 100 MHz,
  which is a rise in a transient, and it takes the reference of the bandwidth
  from a transient lock-in at 3 MHz (Design failures, sections 3.3 and 3.9).
  The model has a flat transfer there.
- The offset at the crossing ff_hot_lv is not measured, because 5 of 40
  mismatch samples on the schematic and 7 of 40 on the extracted pair lose
  the operating point in ngspice (Design failures, section 3.6).
- The operating point of the vce bench's 1 mA burst run does not converge
  at the crossing fs_cold. A scratch run with start values gave 1.346 V
  there (Design failures, section 3.5).
- The input noise is an estimate from .noise. The model's noise is white at
  the input with the density that gives the same integral to 7.77 GHz, so its
  spectrum is flatter than the transistors'.
- The overload constants of the model were fitted at tt only.
- The extraction merges the two drawn halves of Q1 (Nx 5 each) into one
  Nx 10 device, which then takes one mismatch draw of the kit's 10 % area
  sigma instead of two averaged draws. The offset figures on the extracted
  pair are therefore pessimistic for Q1. Matched arrays drawn later carry an
  emitter resistor on each instance, so that the extraction keeps them apart.
- The benches merge the parallel MOS fingers of the extracted tia_pair, so
  each merged device takes one mismatch draw, as the schematic's multi-finger
  device does. The offset at ss_cold (mean plus 3 sigma of 40 seeds) was
  3.79 uA on the unmerged extraction (signoff run at commit e970685) and is
  4.33 uA on the merged one (signoff run at commit 877b8ae).
- With IREF missing and EN high, the channel stays off (its largest V_CE is
  0.114 V). A missing reference is outside the operating conditions.
- After EN has been low for only a few microseconds, the offset loop's
  start-up hold does not re-arm, because its timing capacitor discharges
  with a time constant of about 6 us. The integrator then restarts from
  where the power-down left it. At ff_cold and 1 mA, after 3 us low, the
  output still stood 193 mV off 0 V 64 us after EN rose again, where the
  start-up from standby settles in 34 us (scratch variant of the vce bench
  at commit c8827e0, tia_pair extracted, not kept). No row judges the settling of such a
  restart. Its V_CE stays within the limit in la_vce, and was 1.355 V in
  that scratch run.

11. Layout
==========

The drawn pair is shown below. Its two halves are one cell placed twice,
mirrored about the axis between them, with the input sinks, the replica
capacitor and the sink limiter below the inputs. It passes the kit's DRC
deck and LVS (``signoff run signoff/tia_pair.toml``).

.. image:: tia_pair_layout.png

The schematic of one tia half is shown below.

.. image:: tia_schematic.png

12. Limiting amplifier
======================

The limiting amplifier (LA) follows the channel on the same die and supply.
It terminates OUTP and OUTN in 100 ohm, amplifies them through three
Cherry-Hooper stages to a 12 mA driver with 50 ohm back-termination, and
drives constant CML levels into the clock and data recovery. An offset loop
senses the third stage and corrects at the first stage's load, so the LA's
input offset and the channel's residue stay off the decision threshold. The
LOS detector rectifies the second stage's output against a matched
reference rectifier and asserts LOS through a comparator whose threshold
steps by a resistor ratio when LOS changes. The LA takes its bias from a
second instance of the channel's bias cell, with its own supply header and
reference current. Every LA cell is a schematic netlist in this release.

12.1 Pins
---------

The LA adds the pins below to those of section 2. EN is shared, because a
powered channel output on an unpowered LA input would forward-bias the
first pair's base-collector junctions.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - INP, INN
     - input
     - Differential input, terminated in 100 ohm to a bypassed centre tap.
       Joined to OUTP and OUTN of the channel on the die.
   * - DOUTP, DOUTN
     - output
     - CML output, 50 ohm back-terminated on each side, DC-coupled, about
       0.3 V below VCC in common mode. DOUTP is high for a photocurrent
       above the mean.
   * - LOS
     - output
     - Loss of signal, an sg13_hv CMOS level on the LA's switched supply.
       High when the amplitude at INP and INN is below the assert level.
       Low while EN is low.
   * - IREF_LA
     - input
     - Reference current of 100 uA into the pin.

12.2 Operating conditions
-------------------------

The LA runs at the supply and temperature of section 4 and at the corners of
signoff/limiter.toml (tt, ss_hot, ss_cold and ff_cold). It is characterised
from a 2 x 50 ohm source at the channel's output common mode, 0.24 V below
VCC, and into 100 ohm differential with 30 fF a side of wiring to the next
stage. The receiver rows drive the photodiode of section 8.1 through the
channel.

12.3 Characteristics
--------------------

.. include:: la_characteristics.rst

12.4 Receiver eye
-----------------

The receiver's PRBS7 eye at DOUTP and DOUTN at tt, 10 and 500 uApp about
200 uA, is shown below (rx_eye bench of the clean-clone CI run at commit 2c7f63f, tia_pair extracted, the other
blocks schematic; ``make rx-eye`` draws it again).

.. image:: rx_eye_tt.png

12.5 Loss of signal
-------------------

LOS compares the rectified level of the second stage's output, filtered over
about 20 ns, with that of a reference rectifier whose bases sit on a
resistor string fed from a replica of the first stage's transconductance
pair. A full-wave rectifier gives nearly the same output for a long run of
one bit as at a transition, so PRBS31's runs of 31 bits do not trip it. The
assert level must lie above the channel's own noise at 85 C, which rectifies
to about 4 mVpp of NRZ amplitude, and the deassert level below the 19 mVpp
that the sensitivity of 12.6 uApp gives at the channel's lowest
transimpedance. The present threshold does not meet that window yet
(section 12.6 and signoff/pending). Amplitudes are referred to the
differential voltage at INP and INN.

12.6 Known limitations
----------------------

The following hold for this first cut of the LA and are listed in
signoff/pending where a row judges them.

- The LA is simulated from its schematics with estimated wire loads. Its
  core is not drawn yet.
- The LOS assert level lies near 2.2 mVpp at tt, below its 6 to 12 mVpp
  window, because the reference string cannot reach the threshold that
  8.5 mVpp makes at the second stage's output. A threshold set by a replica
  current met tt (8.53 mVpp) but moved by about 3 dB each way over
  temperature and lost the operating point at ss_hot (Design failures,
  section 9.10).
- The LOS comparator's hysteresis makes the LA's operating point bistable,
  and ngspice loses Newton there at ss_hot and ff_cold in the los bench and
  with one of the 40 mismatch draws of la_offset, even from a 40 us
  transient from power-on. Those runs give no figure.
- The small-signal bandwidth of the LA alone is 9.5 GHz at ss_hot, below the
  11 GHz of its plan. The receiver's eye and jitter rows hold there.
- LOS is low while EN is low, because its output stage runs from the LA's
  switched supply. A host reads LOS only with EN high.
- The real-number model does not include the LA yet.
