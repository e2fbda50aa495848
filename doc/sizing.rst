=====================================
Sizing of the input stage
=====================================

1. Method
=========

The input transistor Q1 and the feedback resistor Rf were chosen from a sweep
of one tia half, made by ``make sweep`` (scripts/sweep.py). Each point takes
the tia subcircuit of the project's schematic, changes the emitter count of
Q1a and Q1b and the length of RF, and simulates it fed by the project's bias
cell, with the photodiode model at its input and 20 fF at x. The half has no
input sinks and no post-amplifier, so its bandwidth is higher than that of the
channel. Noise is integrated from 1 MHz to 7.77 GHz at 85 C in every column,
so the ss_cold and ss_hot noise columns are the same run.

Beside each simulated bandwidth stands the prediction

   f-3dB = sqrt(2) A0 / (2 pi Cin Rf)

where A0 is the gain from the input to the follower output at 1 GHz in the
same run, and Cin is the photodiode's 0.25 pF plus C_be of Q1, twice its C_bc
(the Miller term with the cascode) and 20 fF of sinks and wiring, all taken
from the operating point.

2. Results
==========

The table is written by the sweep, and the figures are from the schematic.

.. include:: sizing_table.rst

.. image:: sizing.png

The formula is 10 to 20 % above the simulation at Rf of 1.1 and 1.3 kohm and
up to 40 % above it at 800 ohm with Nx 20, because it assumes the amplifier's
own pole sits where the response is maximally flat. With the RF gain set by
RS and CS, the amplifier pole lies lower, and more so for a large Q1.

3. Choice
=========

Q1 is Nx 10, built as two Nx 5 instances, at 4 mA. Bandwidth is flat from Nx
10 to Nx 14 and falls beyond, while noise improves by only 0.03 uA from Nx 10
to Nx 20. Rf is 800 ohm. The channel adds the sinks, the post-amplifier load
and the replica, and its bandwidth at ss_hot was 6.1 GHz with Rf at 1.1 kohm
(Design failures, section 2.3). At 800 ohm one half reaches 10.9 GHz at ss_hot in
the sweep, and the first channel reached 9.5 GHz (signoff run, schematic).
The transimpedance lost with the lower Rf is made up in the post-amplifier.
RF is drawn 2.6 um long, 740 ohm, below the swept 800 ohm: loaded by the LA,
the channel needed bandwidth at ss_hot, and it was taken from the spare
transimpedance and noise (Design failures, section 5.12).

4. Error budget
===============

The budget below follows from the chosen point. The half's noise is the sweep
figure, and the channel figures are from ``signoff run
signoff/channel.toml`` at commit e970685 with tia_pair as its extracted
layout. The replica's output goes
unfiltered to the post-amplifier, so that supply ripple cancels between the
halves (Design failures, section 2.10). The replica half therefore adds its
own noise in quadrature with the signal half, and the remainder is the
quadrature difference between the channel and one half.

=============================================  ===========  ================
Quantity                                       Value        Source
=============================================  ===========  ================
Noise of one half, Nx 10, Rf 800, ss_hot, 85 C 0.756 uA     sweep
Channel at ss_hot, 25 uA mean, 85 C            1.222 uA     signoff run
Replica, sinks, post-amplifier, bias           0.96 uA      computed
Limit, stretch goal                            1.6, 1.2 uA  specification
Channel bandwidth, worst (ss_hot)              7.05 GHz     signoff run
Transimpedance, worst (ss_hot)                 66.43 dBohm  signoff run
=============================================  ===========  ================

The drawn pair's wiring and the larger feedback capacitor CF that restores
its loop margin take the bandwidth at ss_hot from 8.80 GHz on the schematic to
7.43 GHz, and the unfiltered replica with the supply filter of RC to 7.20
GHz, both against the 100 MHz value. Against the low-frequency level, with
the post-amplifier's larger peaking capacitor, it is 7.05 GHz, so the
bandwidth stretch goal is missed there (Design failures, sections 2.10, 2.11,
3.9, 5.9 and 7.6).
