=========================================
Overload of the transistor-level channel
=========================================

1. Record
=========

The overload record is one continuous PRBS7 stream at 10 Gb/s (UI 100 ps,
edges of 25 ps from 0 to 100 %) about a mean photocurrent of 1 mA. A burst at
full extinction sits between a lead and a long tail at the amplitude of the
eye rows. The segments are listed in the table below.

=======  =====  =============  =================  =======
Segment  Bits   Time (ns)      Photocurrent (mA)  Swing
=======  =====  =============  =================  =======
Lead     254    0 to 25.4      0.975 and 1.025    50 uApp
Burst    254    25.4 to 50.8   0 and 2            2 mApp
Tail     3048   50.8 to 355.6  0.975 and 1.025    50 uApp
=======  =====  =============  =================  =======

The record is defined once, as ``RECORD`` in easylight/overload.py, and the
real-number model is to be driven from the same definition. ``make patterns``
writes it into the generated stimulus benches/overload_record.inc. The
stimulus starts at the mean and reaches the first bit's level one edge later,
so the transient starts from the operating point at 1 mA with the offset loop
settled.

2. Figures
==========

The bench is benches/overload.sp, run by ``make overload`` (``signoff sim
signoff/channel.toml overload --corner tt -j 2``) at tt with tia_pair as its
extracted layout and postamp, driver, offset_loop and bias as schematic
netlists. No row of the specification reads it. Its post command,
``python3 -m easylight.overload``, prints the figures defined in the table
below. The settled eye, its best sampling phase and the channel's latency are
taken from the last two pattern periods of the tail.

===================  ======================================================
Figure               Definition
===================  ======================================================
overload_eye_mv      eye height about 0 V over the 254 burst bits at their
                     best phase, negative when closed
overload_dj_ps       peak-to-peak spread of the 0 V crossings between burst
                     bits
overload_bits_wrong  burst bits whose sample at the burst's best phase is
                     on the wrong side of 0 V
recovery_ns          time from the end of the burst to the end of the last
                     tail bit that, sampled at the settled eye's best
                     phase, is less than 15 mV on its side of 0 V
tail_eye_mv          eye height over the last two pattern periods of the
                     tail
===================  ======================================================

The run at tt gave the figures below.

===================  ==========  ==================================
Figure               Value       Note
===================  ==========  ==================================
overload_eye_mv      -411.3 mV   eye closed
overload_dj_ps       95.69 ps    almost one UI
overload_bits_wrong  48          of 254, 22 ones and 26 zeros
recovery_ns          64.4 ns     644 bits of the tail
tail_eye_mv          105.8 mV    the typical eye row gives 106.2 mV
===================  ==========  ==================================

The time step is 1 ps. A piece of the record (0 to 61 ns, that is the lead,
the burst and 10 ns of tail) was run from the same deck at 1 ps and at 2 ps.
The lead's eye agreed to 0.02 mV and the burst's eye to 0.01 mV, but the
burst gave 48 and 47 wrong bits and 95.7 and 98.9 ps of jitter, and in the
first 10 ns after the burst the two outputs differed by up to 94 mV (mean
offset over the first 20 bits 96 and 76 mV). A 2 ps step therefore does not
give the same figures. A step finer than 1 ps has not been run.

The whole record took 27 min of wall time at tt with ``make overload``,
extraction included, on one ngspice thread of an 8-core machine.

3. Limiting during the burst
============================

The table gives the levels of each stage at the bit centres in the lead, and
the range over the burst. The levels come from the bench's node file, and the
crossing delays of section 3.2 from the 1 ps piece of section 2, which gives
the same burst to the last digit of its figures. The replica output xr stays within 2 mV of its
quiescent 1.670 V, so xr minus xs follows the signal half alone.

=================  =========  =============  ================
Node               Quiescent  Lead, 50 uApp  Burst, 2 mApp
=================  =========  =============  ================
in                 0.833 V    +-0.9 mV       0.23 to 0.92 V
xs (signal half)   1.669 V    -22 / +22 mV   0.18 to 1.99 V
e (follower)       0.857 V    -21 / +22 mV   0.20 to 1.16 V
k (cascode node)   0.830 V    +-3 mV         0.11 to 1.23 V
pp - pn            0          +39 / -38 mV   -0.41 to +0.42 V
outp - outn        0          +62 / -60 mV   -0.22 to +0.23 V
=================  =========  =============  ================

3.1 Order of limiting
---------------------

The driver limits first and symmetrically, at about +-215 mV (+215 and -209 mV
at the bit centres). The lead gives 2.44 kohm from the input to the
differential output at the bit centres, so the driver reaches its limit near
+-90 uA of input. The post-amplifier follows at +-0.41 V, also symmetric,
reached near +-265 uA. The input stage limits last and is the only stage that
limits asymmetrically, with xs moving +0.32 V and -1.49 V from its quiescent
level.

For a one (1 mA net into the input) the feedback resistor (804 ohm) needs
0.8 V across it. The follower output e stops at 0.20 V, so in rises to 0.92 V,
Q1 saturates with k at 0.11 V, and xs falls to 0.18 V. For a zero (1 mA net
out of the input, drawn by the sinks) e stops at 1.16 V, in falls to 0.23 V,
Q1 cuts off, k rises to the QK clamp at 1.23 V, and the sinks QSA and QSB
saturate with their collectors at in.

3.2 Wrong bits
--------------

The bits go wrong in the input stage. In the lead, xr minus xs crosses 0 V
30 ps after the input edge and the output 10 ps later. In the burst, the mean
crossing of xr minus xs comes 130 to 750 ps after the input edge, depending on
the length of the run before it, while the post-amplifier and the driver add
10 to 14 ps. The delay is the recovery of the input stage from saturation
(a zero after ones) and from cut-off (a one after zeros).

All 22 wrong ones are the first bit of a run of ones after two or more zeros.
Of the 26 wrong zeros, 15 are the first bit of a run of zeros and 11 are its
second to fifth bit, because the output drifts positive during the burst
(section 3.3). At the bit centres the ones average +137 mV and the zeros
-113 mV.

3.3 Offset loop
---------------

The integrator node vint moves by less than 0.04 mV during the burst, because
the loop's low cutoff (86.8 kHz at most) puts its time constant near 2 us. The
loop therefore holds its sink setting. Its output node vsink does move. The
bases of the saturated sinks pull it down by up to 38 mV, and vsb by 12.5 mV,
so the sink current falls during the burst and the output drifts positive.

4. Recovery after the burst
===========================

After the burst the output stands about 145 mV positive, so the zeros of the
tail read as ones, and the offset decays with a single time constant of
50 ns. The table gives deviations from the settled waveform at the bit
centres, averaged over 20 bits. Time constants are fits over 10 to 60 ns and
60 to 200 ns after the burst, and the fast ones are read from the first 5 ns.

============  ============  =============  ==========
Node          At 1 to 2 ns  Time constant  At 100 ns
============  ============  =============  ==========
outp - outn   +145 mV       49 to 50 ns    +19 mV
xs            -55 mV        46 to 50 ns    -6.7 mV
vsink         -11.1 mV      46 to 52 ns    -0.9 mV
vsb           -11.2 mV      49 to 50 ns    -1.6 mV
sink_e        -8.7 mV       49 to 50 ns    -1.3 mV
vint          -0.3 mV       90 to 160 ns   -0.2 mV
k             -148 mV       2.4 ns         -0.3 mV
vcas          -22 mV        2.6 to 2.9 ns  0
============  ============  =============  ==========

The offset is held by the sink bases. vsink and vsb come out of the burst
about 11 mV low and recover together with the same 50 ns as the output. The
drop of vsb against sink_e cuts the current of QSB, the larger sink, by about
9 %. Through the feedback resistor, xs and e are 55 and 53 mV low, which is
68 uA of extra net current into the input and 145 mV at the output
(2.1 kohm). The node vsink is driven by the pmos follower MSF, fed by MPF with
12 uA, and loaded by CSV (1.9 pF) and, through RSO (6.6 kohm), by CSB
(3.0 pF). The 50 ns corresponds to about 10 kohm at vsink against these
capacitors, which would be the follower's output resistance at a few
microamperes. The follower's current was not probed. The integrator
contributes less than 0.4 mV.

The cascode node k and the cascode bias vcas recover within 10 ns and do not
show at the output, because the cascode isolates them from xs. Every bit keeps
15 mV on its side of 0 V from 64.4 ns after the burst on, where the offset has
fallen to about 40 mV against the settled eye's half-height of 53 mV.

5. Parameters for the model
===========================

The behaviour that the model's limiting must fit is summarized in the table
below (tt, extracted tia_pair, schematics for the other blocks).

==================================  ====================================
Parameter                           Value
==================================  ====================================
Output limit, differential          +-215 mV, symmetric
Post-amplifier limit, differential  +-0.41 V, symmetric
Input stage output range (xs)       +0.32 V and -1.49 V about 1.669 V
Input node range                    0.23 V (zeros) to 0.92 V (ones)
Crossing delay at xr minus xs       30 ps in the lead, 130 to 750 ps in
                                    the burst
Sink current lost in the burst      68 uA at its end, input-referred
Recovery of the sink current        single pole, 50 ns
Recovery of k and vcas              2.4 to 2.9 ns, not seen at the output
==================================  ====================================

The inner nodes are written by the bench to overload_nodes.txt in its run
folder (build/signoff/channel.sim.overload/spec/overload/tt).
