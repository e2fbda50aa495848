=====================================
Design failures
=====================================

1. Scope
========

Each failure below was met while the channel was built. The cause and the fix
are given, with the run that showed it. Bench names are those of
signoff/channel.toml, run with ``signoff sim`` on the schematic netlists. Block
runs were scratch ngspice decks on the block's own SPICE or xschem netlist,
which are not kept, and every figure in this document is from a schematic or
SPICE netlist, none from an extracted layout.

2. Input stage
==============

2.1 Peaking from the RF-gain network
------------------------------------
The first tia peaked by 5 dB at 5.6 GHz (one-half ac block run at tt, SPICE
netlist of the half). The
cap_cmim of the RS and CS network was 150 fF, so its zero sat at 2.3 GHz, in
the band, and the loop gain stepped up inside it. CS was made 2.4 pF, which
moves the step below 200 MHz.

2.2 Mirror noise through the pmos source
----------------------------------------
The input noise of one half was 0.97 uA, 44 % of it from the diode of the
vbp reference, multiplied by the 45 to 1 mirror into Q1's collector (one-half
.noise block run at tt and 85 C, SPICE netlist of the half). RBP and CBP now filter the gate of MP at 1.4 MHz,
and the half came down to 0.71 uA.

2.3 Channel bandwidth at ss_hot
-------------------------------
The first channel reached 6.1 GHz at ss_hot with a TIA loop phase margin of
39 to 41 degrees (ac and tia_loop benches). About 80 fF loaded x: the
substrate capacitance of two Nx 5 cascodes, a wire load counted both in tia
and in the channel, and the post-amplifier. The cascode is now one Nx 10
device, the duplicate wire load is gone, RKP isolates the drain capacitance
of MP from the cascode node, Rf is 800 ohm, and the post-amplifier has a
capacitive-degeneration zero (RD, CD). The channel now reaches 9.5 GHz at
ss_hot with 47.6 degrees of margin at worst.

2.4 V_CE of Q1 in overload
--------------------------
Q1 reached 2.6 V in the full-extinction burst at 1 mA (vce bench, ff_cold).
When the input swings low Q1 cuts off, the pmos source keeps pushing 3.5 mA
into the cascode node k, and k rises to vccs. The cascode also carried only
0.5 mA, so even a 400 uApp burst cut it off. RC now carries 1.5 mA with MP at
2.5 mA, and QK with RK1 and RK2 clamps k near 1.2 V.

2.5 Shared cascode bias dragged by an overloaded half
-----------------------------------------------------
With 1 mA at the input before the offset loop had released, the signal
half's cascode saturated and its base current pulled the shared vcas down to
1.06 V for several microseconds. vcasf followed, and the replica's Q2c saw
1.72 V (vce bench, ff_cold, 1 mA). Each half now takes vcas through its own
3 kohm RCAS with the bypass behind it, so an overloaded half no longer moves
the other.

2.6 Follower with its collector floating
----------------------------------------
With e pulled towards ground in overload Q2 was cut off, Q2c carried no
current, and m rose to within 0.6 V of vcasf, giving Q2 1.54 V. RM (6.6 kohm)
now keeps Q2c on. A clamp transistor from vccs to x was tried first and
removed, because x starts near ground at power-up and the clamp itself then
saw 2.05 V.

3. Simulation
=============

3.1 Operating point of the self-heating HBT model
-------------------------------------------------
The operating point at 200 uA failed with "temperature limiting function
received NaN" from the thermal node of Q1, then "timestep too small" in the
transient operating point (ac bench, tt). Turning self-heating off in Q1
converged, which located the cause. The design keeps self-heating. The
benches instead start the input one V_BE up (.nodeset in benches/harness.inc)
and every simulation gets rshunt of 10 Gohm.

3.2 Operating points that would not converge
--------------------------------------------
The vce bench first took separate operating points with EN high and with IREF
missing, and both failed at 200 uA and 1 mA. The settled part of the start-up
transient now stands for the EN-high point, and the IREF-missing case is a
transient from zero. The start-up transient of a channel with the planted
sink fault stopped at ff_cold, so the start-up bench runs with gmin at 1e-11.

4. Offset loop and sinks
========================

These figures are from block runs of the offset_loop schematic and the sinks
against a behavioural stand-in for the rest of the channel, except where the
channel is named.

4.1 Error amplifier headroom
----------------------------
A plain nmos pair into a pmos mirror had no headroom at ss_cold, where the
tail sat at 1.57 V under a mirror node at 1.60 V. The amplifier is now a
folded cascode.

4.2 Integrator level at ss_hot
------------------------------
A pmos follower alone put vint at 0.14 V at ss_hot in the dark, the output
mirror went into triode, and the dark residue was -9.8 uA. An nmos follower
now precedes the pmos follower, so vint sits about 0.1 V above vsink.

4.3 Preset too weak
-------------------
The 2 uA preset chain could not charge the 15 pF integrator before release,
and the dark start-up took 105 us. The chain now runs at 9 uA and the release
delay is about 5 us.

4.4 Clamp
---------
With an rhigh clamp resistor the clamp never acted at ss_cold, because of
rhigh's temperature coefficient, so it is rppd now. A clamp set at 1.25 mA at
tt left 62 uA of residue at 1 mA, because a weak-inversion clamp on vint
cannot tell 1.04 mA from 1.24 mA. It is set higher. In the channel with 3 mA of light the signal sink
settles at 2.03 mA at tt and 1.99 mA at ss_cold (120 us transient, schematic),
against the planned 1.24 mA, so the clamp stays open in the pending list.

4.5 Sink split
--------------
Both sink bases on vsink give no turn-on threshold, and a soft second device
saturated the low-noise one. QSA now has 2 kohm, QSB is Nx 4 over 30 ohm, and
the RSO and RSL divider sets QSB's turn-on. The stand-in transient stopped
with "timestep too small" in QSP at a 200 ns step, and ran at 100 ns.

5. Post-amplifier, driver and bias
==================================

These figures are from block runs of the postamp, driver and bias schematics,
with ideal sources in place of the TIA outputs.

5.1 vcasf source in triode
--------------------------
A vbp-gated source for vcasf had only 0.1 to 0.45 V across it and sat in
triode, giving vcasf 0.455 V above vcas at tt. A low-density pmos mirror with
its own sink now feeds it.

5.2 Reference V_CE
------------------
The reference Q1 of the bias block had two V_BE across it (1.4 V in DC, up to
1.74 V during start-up). A diode in series with its collector replaced a
resistor.

5.3 Reference clamp timing
--------------------------
The clamp that takes IREF with EN low was gated from the slow header gate, so
the references stayed held while vccs rose and V_CE reached 2.4 V. It is now
gated from the first inverter, and the header pull-down is weak, so vccs
ramps after vbn.

5.4 Beta helper feed
--------------------
The beta helper of vbn was first fed from the EN buffer and reached 2.6 V for
a few nanoseconds before vbn came up. It is fed from vccs.

5.5 Post-amplifier load in limiting
-----------------------------------
A full input step bounced the top of the post-amplifier loads during the tail
slew, and the off side reached 1.72 V at ff_cold. The drop resistor is 118
ohm with 2 pF at its top, and vbn has local bypasses.

6. Benches and extractors
=========================

The figures here are from the pytest cases and from ``signoff sim`` runs of
the benches named.

6.1 PRBS block size
-------------------
The PRBS generator first filled blocks of length minus tap bits instead of tap
bits, giving a wrong sequence. A comparison with a bit-serial register found
it.

6.2 Records shorter than a pattern
----------------------------------
The cyclic pattern match wrapped the held level after a short PRBS31 record
onto the start of the pattern and read -100 mV. The judged window is now cut
to the record when it is not a whole number of periods.

6.3 Model names in the V_CE listing
-----------------------------------
The V_CE extractor first counted npn13G2v and npn13G2l as npn13G2, and read
only the first plot of a raw file with several analyses. It now takes the
exact model name and joins every plot of a file.

6.4 Noise band past the last point
----------------------------------
A decade sweep from 1 MHz to 7.77 GHz stops at 7.59 GHz, so the noise
extractor refused the band (noise bench, tt). The sweep now runs to 10 GHz and
the extractor integrates to 7.77 GHz.

6.5 Scalar from a one-point ac run
----------------------------------
The offset bench indexed the result of a one-point ac run as a vector, and
every one of the 40 samples failed (offset bench, tt). It now uses the scalar.

6.6 Start-up figure of a dead channel
-------------------------------------
With the planted sink fault the step gave no transimpedance, db() of zero
stopped the run, and the fault read as a crash, not a catch (startup bench,
tt). A transimpedance below 1 mohm is now printed as 1 mohm, so every figure
prints and the rows fail.
