=====================================
Design failures
=====================================

1. Scope
========

Each failure below was met while the channel was built, repaired after its
design review, or drawn. The cause and the fix are given, with the run that
showed it. Bench names are those of signoff/channel.toml, run with ``signoff
sim`` on the schematic netlists, and corner names are those of the
specification and of the crossed corners (Crossed corners, section 1). Block
runs were scratch ngspice decks on the block's own SPICE or xschem netlist,
which are not kept. Figures are from the schematic unless a section says that
they come from the extracted layout of tia_pair (section 7).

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
of MP from the cascode node, Rf became 800 ohm, and the post-amplifier got a
capacitive-degeneration zero (RD, CD). The channel then reached 9.5 GHz at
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

2.7 Slow overload clamp
-----------------------
Node k reached 1.53 V for about 50 ps in the 1 mA burst at ss_cold_hv (vce
bench). The clamp settled at 1.26 V, but when Q1 cut off MP charged k at about
10 V/ns while QK's base followed through 5.9 kohm. RK1 and RK2 are now 2 and
6.6 kohm with the same ratio, and k peaks at 1.28 V there. A 38 fF speed-up
capacitor from k to kb also worked and was dropped because it loads k.

2.8 Replica filter
------------------
A replica filter returned to vccs made supply rejection 5 to 14 dB worse from
10 to 300 MHz (scratch ac with the stimulus on the supply, tt), because the TIA
loop holds x against vee. A 1 kohm and 1 pF filter lost 0.2 dB of
transimpedance at ss_hot through signal picked up across the resistor (scratch
ac). RXF became 264 ohm and CXF 1.95 pF to vee, with RF 1 % longer. CF alone,
without the filter, raised the noise from 1.202 to 1.213 uA (noise bench,
ss_hot), because less peaking leaves less gain near the top of the band.

Those supply figures were taken with the photodiode cathode on VCC, whose
ripple enters the input through 0.25 pF and hides the channel's own
rejection. With a clean cathode (supply bench, tt, extracted pair) the filter
to vee gave 909 uA/V at 5 GHz, the filter to vccs 1141 uA/V at worst, and the
replica without a filter 57 uA/V. The filter has since been removed (section
2.10).

2.9 Cascode current in start-up
-------------------------------
RCAS of 6 kohm relieved the replica's Q2c during a 1 mA start-up, but the
signal Q1ca rose to 1.475 V in the burst (vce bench, ff_hot_hv, 1 mA). RCAS
stays at 3 kohm.

2.10 Supply ripple through the replica filter
---------------------------------------------
With ripple on VCC alone and the photodiode cathode on a clean supply, the
channel gave 909 uA/V referred to the input at 5 GHz at tt, and 714 to 1204
uA/V at worst over the five corners (supply bench, extracted pair). Above the
310 MHz corner of RXF and CXF the replica's output stayed at ground, while x
of the signal half follows vccs more and more as the TIA loop runs out of
gain: by 0.026 at 1 MHz, 0.14 at 1.26 GHz, 0.32 at 2.5 GHz and 0.84 at 5
GHz, with 60 degrees of phase there (scratch ac of the supply deck, tt,
extracted). No return of CXF follows that. In scratch runs of the supply
deck at tt, with CXF changed in the extracted netlist, CXF to vccs gave 1141
uA/V at worst, half of CXF to each rail 757 uA/V, and 30 % of it to vccs 719
uA/V. A lead network of a series resistor under CXF and a small capacitor to
vccs, fitted to the measured response, came no lower than 127 uA/V in a
computed sweep, with most of the noise let through.

RXF and CXF are therefore removed, and the replica's x goes straight to the
post-amplifier. The replica's noise is no longer filtered. The input noise at
ss_hot and 85 C rose from 0.890 and 0.898 uA to 1.215 and 1.221 uA at 0 and
25 uA (noise bench, extracted), which meets the 1.6 uA limit and misses the
1.2 uA stretch goal. xr now carries 4 % of the signal at 5 GHz and 7 % at 7
GHz, which the signal half leaves on the lines the halves share and the
filter used to remove (ac, ss_hot, extracted). The bandwidth at ss_hot fell
from 7.44 to 7.28 GHz and the peaking rose from 0.52 to 0.57 dB there, 0.70
dB at ss_cold at worst (ac bench, extracted). The TIA loop margin moved by
less than 0.2 degree (tia_loop bench, extracted).

2.11 Supply rejection at hbt_slow_hot
-------------------------------------
Without the filter the row held at four corners but gave 137.7 uA/V at
hbt_slow_hot (supply bench, extracted). The inputs of the halves differ.
CREP is a cap_cmim of 0.25 pF that follows the capacitor corner, 10 % low at
bcs, while the photodiode stays at 0.25 pF, and the signal input also carries
the collector of QSB, Nx 4, which the replica lacks. At 5 GHz the input node
carries 8.3 % of the supply ripple (scratch ac, tt, extracted), so each fF of
difference gives about 2.5 uA/V. In scratch runs of the supply deck on the
extracted pair, a dummy Nx 4 collector on the replica input lowered
hbt_slow_hot to 104 uA/V but raised ss_hot from 72 to 95 uA/V, and 40 fF
more on the replica input gave 66 uA/V at hbt_slow_hot and 92 uA/V at tt.
The corners of CREP and of the photodiode are independent, so no fixed size
helps at bcs and at wcs at once.

The ripple on x itself was cut instead, which shrinks every difference
between the halves alike. RS, the resistor of the RS and CS load, returned to
vccs, and above the loop's crossover it carried the supply onto x. It now
returns to vee, which is the same load for the signal. That left 95.0 uA/V
at hbt_slow_hot, so RC, which carries 1.5 mA and must return to the supply,
now takes it through RQ and CQ, 20 ohm and 1.5 pF in each half, at 30 mV
less across RC. The table gives the worst figure from 1 MHz to 5 GHz at each
corner in uA/V, with the filter, without it, with RS at vee, and with RQ and
CQ as well (supply bench, extracted pair, 0 and 200 uA).

============  ==========  ==========  ==========  ==========
Corner        Filter      No filter   RS at vee   RQ and CQ
============  ==========  ==========  ==========  ==========
tt            909.2       59.6        43.6        31.6
ss_hot        1146.4      71.7        48.1        30.4
ss_cold       958.3       63.6        43.6        28.4
ff_cold       714.0       85.3        60.2        44.6
hbt_slow_hot  1204.4      137.7       95.0        67.7
============  ==========  ==========  ==========  ==========

Up to 10 GHz the worst is now 131.7 uA/V, at ff_cold (supply bench,
printed without a row). RQ and CQ add their impedance to RC in the signal
half, which takes the bandwidth at ss_hot from 7.28 to 7.20 GHz, the worst
peaking from 0.70 to 0.79 dB (ss_cold) and the worst TIA loop margin from
56.4 to 55.6 degrees (hbt_slow_hot), all from the ac and tia_loop benches on
the extracted pair. Shorting RQ or leaving out CQ in the extracted netlist
each gave back about half of the bandwidth (scratch ac, ss_hot). The noise
is unchanged at 1.222 uA (ss_hot, 25 uA), and the start-up at 1 mA at
hbt_slow_hot still ends 1.22 uA from 0 (startup bench, extracted). The
largest V_CE at ff_cold and 1 mA stays at 1.354 V, and 1.420 V at 85 C (vce
bench and its row vce_hot, extracted). The
offset at tt is -3.14 to 3.39 uA, mean plus and minus 3 sigma of 40 samples,
against -4.11 to 4.50 uA with the filter, and the PRBS7 eye at tt and 200 uA
is 105.6 mV high with 1.32 ps of jitter (offset and eye benches, extracted).

2.12 Degeneration of the high-current sink
------------------------------------------
QSB's emitter goes straight to the drain of the limiter MSL. An rppd RSB of
50 or 100 ohm in its emitter was tried in a scratch copy of the schematic with
the unfiltered replica. The table gives the input noise at ss_hot and 85 C
(noise bench) and the start-up at 1 mA at hbt_slow_hot (startup bench),
schematic netlists.

=============  =============  ===========  ================  ===========
RSB            Noise, 500 uA  Noise, 1 mA  Residue, 1 mA     Settling
=============  =============  ===========  ================  ===========
none           1.704 uA       1.907 uA     1.22 uA           47.9 us
50 ohm         1.548 uA       1.651 uA     2.75 uA           52.5 us
100 ohm        1.471 uA       1.536 uA     6.25 uA           56.2 us
=============  =============  ===========  ================  ===========

The noise falls by up to 19 %, but the drop across RSB comes out of the sink
range, which is shortest at hbt_slow_hot. With 100 ohm the residue at 1 mA
there rose from 1.22 to 6.25 uA against the 10 uA row, and the start-up at
1 mA took 75.6 us at ss_hot and 76.2 us at ss_cold, where the worst of the
channel had been 59.7 us (signoff run of signoff/channel.toml, extracted). A drawn RSB of 100 ohm
(5 um by 1.92 um beside QSB) passed DRC and LVS in the same scratch copy.
QSB stays without degeneration, because the noise it saves at 500 uA and
1 mA costs sink range and start-up time.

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

3.3 Self-heating in the ac analysis
-----------------------------------
ngspice 45 gives the small-signal term of the VBIC self-heating network the
wrong sign. One npn13G2 (Nx 4, 20 ohm emitter, 200 ohm load, tt) has a DC slope
of -5.14 and an isothermal gain of -4.65 at 1 GHz, but the ac analysis reads
-4.22 at 1 kHz (scratch deck). The 0.7 to 1.1 dB dip that the ac bench showed
between 300 kHz and 100 MHz is therefore a rise of about the same size in the
real transfer. A transient lock-in at 1 MHz against a run with self-heating off
gave +1.07 dB for the first channel and +0.41 dB now at tt (scratch decks). The
ac bench's dip_db still reads the size of the step, with the wrong sign.

3.4 A planted fault in a drawn cell
-----------------------------------
The planted fault sink_divider_decade patched RSO in the schematic of
tia_pair. The sink no longer has that divider, and once tia_pair is drawn every
bench simulates its extracted layout, which a schematic patch does not reach.
The circuit fault is now clamp_resistor_decade in the offset loop (RCL ten times
too short). It passes the start-up row at tt in 12.8 us and fails
startup_final there with 0.23 A input-referred (startup bench, tt).

3.5 The overload burst on the extracted pair
--------------------------------------------
With the extracted pair, the full-extinction burst at 1 mA stopped with
"timestep too small" a few nanoseconds in, on Q2, QK or a post-amplifier
cascode depending on the options (vce bench, ff_cold at 85 C and ss_cold at
2.625 V, 1 mA). A tighter truncation tolerance carried the 85 C case but made
the cold start-up run take 26 minutes and still stopped the cold burst. The
burst was moved to a run of its own from the operating point at the mean,
gated on with the pattern's 25 ps edge. That run then stopped at 15.79 ns in
the dark and at 200 uA (ff_cold at 85 C, both supplies) on a post-amplifier
transistor whose nodes had not moved: at a corner of the pattern, Newton
failed until the step was cut to 2.5e-24 s. No option of gmin, integration
method, solver, iteration limit or breakpoint spacing moved the stopping time
(scratch runs of the burst alone), and a step of 2.5 ps, which divides the
12.5 ps grid of the pattern's corners, carried these cases. It stopped in the
same way at 4.49 ns on Q1a at ff_hot_hv, 1 mA (crossed run, schematic) and
at 15.79 ns on Q2 at sf_hot, 1 mA (crossed run, extracted). The step is now 1
ps, as in the eye bench. All nine runs of the vce rows complete with it
(``signoff sim signoff/channel.toml vce``, extracted pair), as do both
crossings (Crossed corners, section 5), and the finer step finds a higher peak
in the cold burst: 1.462 V at ss_cold, 2.625 V, 1 mA, against 1.422 V with 2.5
ps. At fs_cold, 1 mA, the operating point of the burst run does not converge
on either netlist, while the start-up run before it completes.

The fs_cold, 1 mA burst run was then tried in scratch decks of its own run
folder (extracted pair, EN high, input at its 1 mA mean). In every failing
case the HBT model first reported a NaN in its temperature limiting function,
and the transient operating point stopped with "timestep too small" on QK of
the replica half (xr_xqk). Gmin and source stepping with 200 steps each, itl1
and itl6 at 1000 and the KLU solver failed in this way. A transient operating
point (optran) with a 20 us supply ramp and a 200 us run failed on the same
transistor. A DC sweep of the temperature from 27 C to -20 C in 1 C steps
converged at every point and ended at the settled state of the start-up run
(input 0.8659 V, outputs 2.4125 V and 2.4116 V), but a transient computes its
operating point anew. Start values (.nodeset) at the end of the converged
start-up run carried the point at once, both on all 312 nodes of the
channel and on 116 of them, which are the 21 nets between the blocks and the
thermal and substrate nodes (t, s1) of every npn13G2. The nets between the
blocks did not carry it alone, with the thermal nodes, or with every net inside
tia_pair, and neither did the thermal or the substrate nodes alone. From that
point the whole burst completed at the 1 ps step, with 1.342 V at most (Q1a's
cascode, signal half) and 1.346 V over the bench's three runs (Q2c of the
replica, start-up), below the 1.5 V limit. The start values were put into a
copy of the vce bench and left out of the project's bench: they hold fs_cold
figures at every corner, name nodes of the extracted pair that the schematic
does not have, and in that copy the ff_cold burst run found its operating
point only through the transient operating point of ngspice, although its
figure stayed at 1.3528 V. The crossing's figure is the scratch run's
1.346 V.

3.6 Operating point of some mismatch samples
--------------------------------------------
At the crossing ff_hot_lv, 5 of the 40 mismatch samples of the offset bench
lost the operating point to "temperature limiting function received NaN" in
the HBT self-heating model (crossed run, schematic). Start values on vccs and
vbn recovered one of them, but then sample 15 at the locked ss_hot lost its
operating point in the same way (CI run of ``signoff run``). In scratch runs
of the failing samples (ss_hot sample 15; ff_hot_lv samples 2 and 16, with
the extracted pair), no set of start values carried all three: vbn alone
carried only the ss_hot sample, vccs alone only ff_hot_lv sample 16, and
every main net of the channel at the values of a converged sample only the
ss_hot sample. Options of gmin, source stepping, iteration
limits, the KLU solver and skipping the first iteration did not help. The
transient operating point of ngspice stopped with "timestep too small", or,
run for 200 us with a 20 us supply ramp, ended away from the DC solution, with
almost no transimpedance in the ac run that followed. A DC sweep of the
temperature from 25 C reached 85 C for all three, but for the two ff_hot_lv
samples the ac run that follows computed its operating point anew and lost it
again. The bench runs without
start values, and all 160 samples of the four locked corners converge
(``signoff sim signoff/channel.toml offset``, extracted pair). At ff_hot_lv,
5 of 40 samples do not on the schematic and 7 of 40 on the extracted pair
(Crossed corners, sections 3 and 4), and the crossing stands in
signoff/pending.

3.7 Repeated time point in a long record
----------------------------------------
The first run of the overload record on the transistors (``make overload``,
tt) completed, but its extractor refused the output file, because the last
two rows held the same time. The final step of the 355.6 ns run was shorter
than the ten digits that the run's settings print. The deck now linearizes
the output onto the 1 ps grid before it writes it, and the rerun gave the
figures taken from the first run's data.

3.8 Operating point of the noise bench at 85 C
----------------------------------------------
At tt, 85 C and 200 uA the operating point of the noise bench failed. The HBT
model reported a NaN in its temperature limiting function at the first
iteration, gmin and source stepping failed, and the transient operating point
stopped with "timestep too small" (``signoff sim`` of the noise bench). Of the
25 points of the five corners at 0, 25 uA, 200 uA, 500 uA and 1 mA and 85 C,
only this one failed in scratch operating points from its run folder, and the
same NaN appeared in the others before gmin stepping carried them. The
harness starts the input at 0.82 V, its V_BE at 27 C, which lies 36 mV above
the solution at tt and 85 C (0.784 V). The noise bench now starts the input at
0.79 V, between the hot V_BE (0.778 to 0.795 V at 85 C) and the cold one (0.833
to 0.877 V at 27 C and -20 C, where the model bench runs the same deck). All 25
points converge with it, and so do tt at 27 C and ss_cold and ff_cold at -20 C
at 0, 200 uA and 1 mA (scratch operating points), as do the 25 runs of the
noise table (``make noise-table``).

3.9 Low-frequency reference of the bandwidth
--------------------------------------------
The bandwidth was taken against the 100 MHz transimpedance, but with the sign
of self-heating corrected (section 3.3) the channel's low-frequency
transimpedance lies above it, so the -3 dB point read high. Transient lock-ins
at tt and 200 uA with a 10 uA tone (scratch decks) located the thermal shelf.
The table gives them against the ac analysis of the same circuit.

============  ============  =================  ================
Frequency     ac (dBohm)    lock-in (dBohm)    difference (dB)
============  ============  =================  ================
300 kHz       67.04         67.95              0.91
1 MHz         66.96         67.84              0.88
3 MHz         66.77         67.62              0.85
10 MHz        66.74         67.51              0.77
30 MHz        66.88         67.32              0.44
100 MHz       67.03         67.10              0.07
1 GHz         66.99         66.98              -0.01
============  ============  =================  ================

The difference is flat below about 3 MHz and falls off towards the thermal
corner near 30 MHz (rth times cth of an npn13G2 is about 5 ns). A 2 uA tone
gave the 1 MHz level within 0.02 dB, and reltol of 1e-5 did not change it.
A first bench version locked in at 1 MHz. At 200 uA, however, the closed
offset loop raises the transfer near 500 kHz, by 0.15 dB at 1 MHz at ss_hot
and 0.40 dB at ff_cold over the dark run, in the ac analysis as well, and the
1 MHz level carried that rise into the reference (7.08 GHz at ss_hot). In the
dark, the level at ss_hot moved by 0.01 dB from 1 to 3 MHz, so the tone now
sits at 3 MHz, where the loop's rise over the dark level is 0.03 dB at
ss_hot and 0.11 dB at ff_cold. The ac bench runs a 4 us
transient with a 3 MHz tone of 10 uA before its ac analysis and reads six
periods after 2 us, when the start-up tail of the offset loop has decayed. A
5 ns step or a window from 4 to 6 us moved the level by 0.001 dB. The offset
loop is taken out as a first-order high-pass at the measured low cutoff, and
the bandwidth is read against the larger of this level and the 100 MHz
value. The transient adds about 10 s of CPU time to a run. The worst
bandwidth is 7.16 GHz at ss_hot and 200 uA, against 7.43 GHz with the 100 MHz
reference (``signoff sim`` of the ac bench, tia_pair extracted).

3.10 Start-up of the samples that lose their operating point
------------------------------------------------------------
Samples 2 and 16 of the offset bench at the crossing ff_hot_lv, which lose
the DC operating point (section 3.6), were started through EN as the startup
bench does it, at 200 uA with the extracted pair (scratch runs of the startup
deck with the mismatch sections and seeds 2 and 16). Both settle in 30.5 and
29.6 us with a step transimpedance of 65.83 and 65.88 dBohm, and end 0.56 and
-2.42 uA from zero, input-referred. The state of almost no transimpedance seen
in section 3.6 was reached only by ngspice's transient operating point, not
by a start-up through EN. A start with EN tied to a VCC that ramps from zero
could not be simulated: with a 20 us ramp (seeds 1, 2 and 16), and again
with a 50 us ramp, relaxed tolerances and a 5 ns step limit (seeds 1 and 16),
ngspice stopped with "timestep too small" in the replica's clamp transistor
QK at 1.2 and 1.1 V of VCC (scratch runs, before the replica filter was
removed). The datasheet therefore asks for EN to rise after
VCC is in range.

3.11 Operating points at 1 mA after the supply-rejection repair
---------------------------------------------------------------
After the repairs of sections 2.10, 2.11 and 5.9, three runs of the CI run of
``signoff run signoff/channel.toml`` gave no value. The offset-loop bench at
ff_cold and 1 mA lost its operating point, the model bench's transfer at
ff_cold started from a state whose output crossed 0 V near 0.5 mA instead of
1 mA, and the start-up at ss_hot and 1 mA stopped with "timestep too small"
in the replica's QK 1.3 us after EN. In scratch runs of the offset-loop deck
at ff_cold and 1 mA, start values of 0.86 and 0.90 V at the input, of 1.17 V
at the sink drive (its value once settled), gmin of 1e-10 and 1e-13, reltol of
1e-3, tighter abstol and vntol, more gmin and source steps, and rshunt of 1e9
and 1e11 all failed, or ended in ngspice's 10 us transient fallback with no
loop gain (-38 to -52 dB at 1 Hz). The fallback with the normal methods first
and 300 us also failed, and a supply ramp in the fallback failed at every
corner tried. A 200 us transient from power-on with no Newton method first
gave the loop its 70.7 dB and 82.6 degrees at ff_cold, but stopped with
"timestep too small" at ss_hot and hbt_slow_hot, where Newton converges. The
offset-loop deck and the model bench's transfer deck therefore take that
transient below 50 C only, read from the temperature of the run. All 15
points of the offset-loop bench converge (signoff sim of the bench at the
five corners). The start-up bench now runs with gmin of 1e-10 instead of
1e-11, which carried ss_hot at 1 mA, and the other 14 runs gave the same
figures to the printed digits.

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
cannot tell 1.04 mA from 1.24 mA. It was set higher. In the first channel with 3 mA of light the
signal sink settled at 2.03 mA at tt and 1.99 mA at ss_cold (120 us transient,
schematic), against the planned 1.24 mA. The sink is now limited by MSL and
the clamp tracks that limit (sections 4.6 and 4.7, Design review, T3).

4.5 Sink split
--------------
Both sink bases on vsink give no turn-on threshold, and a soft second device
saturated the low-noise one. QSA now has 2 kohm, QSB is Nx 4 over 30 ohm, and
the RSO and RSL divider set QSB's turn-on in the first channel. The stand-in
transient stopped with "timestep too small" in QSP at a 200 ns step, and ran
at 100 ns. The divider has since given way to a fixed level shift and a
current limit (Design review, T3).

4.6 Clamp replica in strong inversion
-------------------------------------
The clamp replica MR3 (2u/2u) and MCL (4u/2u) ran in strong inversion, so MCL
conducted 0.19 V below its level. The clamp stopped the sink at 1.18 to 1.29
mA and left up to 60 mV of output residue at 1 mA (scratch DC sweep of the
mean, six corners). Both are now 40u/2u in weak inversion.

4.7 Body effect of MNF
----------------------
vint minus vlev grows by 0.13 to 0.19 V from dark to 1.2 mA (scratch DC sweep,
six corners), so a clamp step taken at vint could not track the sink. The step
is now taken on the vsink scale, with replicas of MSF and MNF above it.

4.8 Level shift of the sinks in start-up
----------------------------------------
With MPF at 60 uA and a wider MSF, vlev followed vsink while MNL was still
starved, and vsink reached 1.1 V during the preset. The sinks pulled in down
and Q1a's self-heating model stopped with "timestep too small" (startup bench
at ss_hot dark and hbt_slow_hot, vce bench at ff_hot_hv dark). A first version
that sank the shift current with an HBT on vbn came up before MPF and held
vsink low while 1 mA saturated Q1a, and the run stopped at 2.0 us (startup
bench, hbt_slow_hot, 1 mA). The shift current now comes from the MPS and MSS
pair on vbp, MPF is back at 12 uA, and MHV holds vlev low during the preset.

4.9 Low cutoff of a stiffer sink
--------------------------------
Without the old divider's attenuation of 0.727 the low cutoff rose from 68.4
to 102.5 kHz (ac bench, ff_cold, 200 uA). CINT of 24 pF restores 68.3 kHz.
Raising R1 and R2 to 640 kohm instead gave 66.9 kHz, but 10.87 uA of offset at
ss_cold (offset bench), and was dropped. A stronger preset of 18 uA with a 12 pF
delay exposed the preset level error and made the dark start-up at ss_hot take
69.5 us instead of 49.8 us (startup bench), and was reverted.

4.10 Reference detect
---------------------
A reference detect built from an inverter pair and a NAND failed the operating
point at ff_hot_lv, 200 uA (ac bench). MDT in series with M6 and the weak
pull-up MDL converge at every corner.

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
slew, and the off side reached 1.72 V at ff_cold. The drop resistor became 118
ohm with 2 pF at its top, and vbn got local bypasses. With the cascoded pair
the drop resistor is now 55 ohm.

5.6 Cascode bias of the post-amplifier
--------------------------------------
A single 2.6 V_BE multiplier for vcp saw 1.96 V across it (vce bench,
ff_hot_hv, 200 uA, scratch netlist). Two stacked 1.3 V_BE multipliers see at
most 1.11 V.

5.7 Driver tail sinks
---------------------
Raising the driver input to 0.16 V below vccs without a cascode put the tail
sinks at 1.46 V (vce bench, ff_hot_hv, 200 uA, scratch netlist). The driver is
now cascoded, its input sits 0.43 V below vccs, and RT of 15 ohm holds the
sinks at or below 1.27 V.

5.8 Input capacitance and margin of the post-amplifier
------------------------------------------------------
Taking gain from a smaller RD raised the post-amplifier's input capacitance to
21.8 fF (scratch ac, tt). With the cascode the capacitive degeneration gave a
negative input conductance (-1.1 mS at 30 GHz), and the TIA loop margin fell
from 47.65 to 47.18 degrees at ss_cold (tia_loop bench). The gain now comes
from RL, and the input pair is Nx 3 (48.42 degrees).

5.9 Bandwidth against the low-frequency level
---------------------------------------------
With the bandwidth read against the low-frequency level of a transient
(section 3.9) and the replica unfiltered with RQ and CQ (sections 2.10 and
2.11), ss_hot fell to 6.95 GHz at 200 uA (ac bench, extracted pair), below the
7 GHz of the specification. A larger peaking capacitor CD of the
post-amplifier restores it, and the peaking at ss_cold, which is the highest,
limits how far. CD of 12 um square gave 7.33 GHz but 1.06 dB of peaking, and
11 um gave 7.13 GHz with 1.01 dB at ss_cold. CD became 10.6 um square, which
gave 7.05 GHz at ss_hot and 0.92 dB of peaking at ss_cold into an ideal
100 ohm (ac bench at the five corners), with the TIA loop margin at 55.5
degrees at worst (tia_loop bench). That left under 1 % of margin on the
bandwidth row (section 5.12).

5.10 Power-down order
---------------------
When EN fell, M9 pulled iref to vee at once, while vccs still had to be
discharged by M8. vbn then fell with the collectors still pulled up from
vccs, and V_CE reached 1.94 V in the channel (Q8 of the bias, 1 us edge)
and 2.62 V in the LA's Cherry-Hooper tails in the receiver (ff_cold,
200 uA, tia_pair extracted; vce and la_vce benches with the power-down
added, circuit of commit 7bf14e4). The benches had taken power-down only as
the EN-low operating point, so no row saw it. M9's gate is now the NOR of
vccs and the EN buffer, so M9 takes IREF only once EN is low and vccs has
drained below 0.71 to 0.81 V (DC sweep of the NOR alone at five corners,
scratch deck), and the references outlast the supply in both bias
instances. A first form put a switch M9B in series with M9, gated by an
inverter on vccs. The node between the two then floated to -0.19 V at
start-up, and rx_startup stopped on the self-heating model at ff_cold
0.44 us after EN rose (clean-clone CI run at commit 9e6a384), so the NOR
replaced it. Both benches now hold EN falling from the settled point with
10 ns and 1 us edges and a restart.

Three bench forms were tried before the runs held at every point of the
rows. Runs with a restart 3 us after the fall stopped on the HBT
self-heating model 0.8 us after EN rose, at ff_cold with 0 and 200 uA and
at 85 C, in the state that section 5.11 describes. A smaller step, a slower
edge, gmin of 1e-10 and the trapezoidal method did not carry them, and
trtol of 3 carried some points but not ff_cold at 200 uA. A weaker header
driver M5 (4u in place of 40u) spread the collapse of vccs over 30 ns and
carried the receiver through the 10 ns edge, but the burst's operating
point at ff_cold and 1 mA then failed in both benches, so M5 is unchanged.
The channel's 10 ns power-down now runs inside its start-up run at 70 us,
with the restart 25 us later, once the hold has re-armed, and its 1 us edge
from the EN-high operating point. The LA's power-down runs start from the
EN-high operating point and take ngspice's default trtol of 7, with which
the receiver passed the 10 ns edge where trtol of 3 stopped at 21 ns. Its
start-up run keeps a restart after 3 us of EN low, which held at the three
points of la_vce.

5.11 Restart after a short standby
----------------------------------
The offset loop's start-up hold is timed by RD and CD from EN, and CD
discharges through RD with the same time constant of about 6 us. After EN
had been low for 3 us, dly still stood at 1.6 V at ff_cold (run below) and
2.0 V at ss_cold (the same variant on the first form of section 5.10), so
hold did not rise at the restart and the integrator slewed from where the
power-down had left it. In a 137 us variant of the vce bench (ff_cold,
1 mA, commit c8827e0, tia_pair extracted, not kept) the output still stood
193 mV off 0 V when the run ended, 64 us after EN rose again, where the
start-up from standby settles in 34 us. Not mended yet (signoff/pending).

5.12 Bandwidth into the LA
--------------------------
The ac bench loaded the channel with an ideal 100 ohm. On the die the
channel drives the LA's termination and first Cherry-Hooper stage through
30 fF of wiring a side, as netlist/receiver.sp joins them. Loaded so, the
bandwidth at ss_hot fell from 7.053 to 6.977 GHz at 200 uA and to 7.000 GHz
dark, below the 7 GHz of the specification (``signoff sim`` of the ac bench
at ss_hot, commit a7fd26d, tia_pair extracted). In scratch variants of the
same run deck the termination with the 30 fF alone gave 7.017 GHz and the
LA without the 30 fF 7.003 GHz. The termination lies above 100 ohm at the
wcs resistor corner (the 100 MHz transimpedance rose from 66.43 to 66.81
dBohm), and the first stage and the wiring add capacitance; the channel had
kept 0.8 % of margin on the bare resistor (section 5.9). The ac bench now
runs the receiver and reads the channel's outputs inside it.

The table gives the scratch variants tried, at ss_hot and 200 uA for the
bandwidth and at ss_cold in the dark for the peaking, which is highest
there (run deck of the ac bench on the circuit of commit a7fd26d, with the
cells edited and RF edited in the extracted tia_pair netlist; scratch runs,
not kept).

==================================  ===============  ===========================
Change                              ss_hot (GHz)     ss_cold peak (dB)
==================================  ===============  ===========================
none                                6.977            0.858
driver cascodes Nx 5                6.924            not run
driver cascodes Nx 7                6.958            not run
driver input pair Nx 6              7.197            not run; 0.929 at ss_hot
post-amplifier loads 3.5 um         7.049            0.923
post-amplifier loads 3.3 um         7.102            0.968
CD 11 um                            7.052            0.952
RF 2.65 um                          7.318            1.059
RF 2.7 um, CD 10.2 um               7.151            0.907
RF 2.65 um, CD 10 um                7.208            0.918
RF 2.6 um, CD 9.6 um                7.232            0.885
==================================  ===============  ===========================

The driver's input pair at Nx 6 lost 1.3 dB of gain. The post-amplifier's
loads and CD give about 1 GHz at ss_hot for each dB of peaking at ss_cold,
and RF with a smaller CD about twice that, because the TIA loop's own
bandwidth rises. RF of both halves is now 2.6 um, 740 ohm, drawn and
extracted again, and CD is 9.6 um square, which takes about 0.65 dB of the
transimpedance and 0.02 uA of noise (``signoff run signoff/channel.toml``
at commit 9fd21c9, tia_pair extracted; datasheet, sections 1 and 5). The
patch of the planted fault that leaves CD out no longer applied to the new
sheet, so the fault check stopped with an error, and the patch was
regenerated with the same slip. The fault now gives the model 6.92 GHz at
ss_hot in place of 6.53 GHz (fault run of the same sign-off), so it is
caught by a smaller margin.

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

6.7 CPU time of CI
------------------
The clean .ci/run at commit e4d787e used 290 CPU-minutes in 46 min 27 s on
8 cores, where the run at a8d724b used 148. The same commit used 134
CPU-minutes on another machine of the same kind (Design review, section 5,
F2), and an eye run at tt took 243 CPU-seconds alone on the machine of the
later runs (signoff sim with -j 1), so most of the rise was the machine. The
largest cost that the design did not need was the extraction of tia_pair,
which writes every finger of a multi-finger MOS as its own device, 124 of
them, and each is a PSP evaluation at every time point. The benches now run
the extraction with its parallel fingers merged into 7 devices with m
(``make extracted``, easylight/fingers.py), and the eye bench at tt, still
26 ns long, took 125 CPU-seconds a run with the same figures (105.7 mV,
1.35 ps; signoff sim with -j 2).
Three bench lengths were cut to what their rows need. The eye is taken over
one pattern period after 2 ns of pattern, not after a whole period, which
gave the same figures to 0.03 mV and 0.03 ps at every corner (the eye.txt
of each corner of one signoff run, read over both windows). The dark runs of
the vce burst, which has no swing there, take a 100 ps step. The model's
PRBS31 record takes 20 steps a bit instead of 50 (section 8.6). The whole
``signoff run signoff/channel.toml`` then used 114 CPU-minutes with eight
runs at a time, and the clean .ci/run at commit 9611a75 used 102
CPU-minutes in 17 min 41 s.

The table gives the length of each transient that CI runs and what sets it.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Bench
     - Length
     - Set by
   * - eye
     - 15.3 ns at 1 ps
     - one PRBS7 period after 2 ns of pattern
   * - vce
     - 110 us at 20 ns, then 26.4 ns at 1 ps
     - start-up from EN and the settled state; the burst's V_CE still rises
       after 15 ns (1.317 V at 15 ns, 1.325 V at 26.4 ns, ff_cold, 1 mA)
   * - startup
     - 251 us at 20 ns
     - the 250 us of the plan's start-up run (Design review, R5), whose end
       gives the final value and the 5 uA step
   * - vce_noiref
     - 30 us at 20 ns
     - power-up with IREF open
   * - ac
     - 4 us at 10 ns
     - two periods of the 3 MHz lock-in after 2 us of settling
   * - power
     - 5 ns at 2 ps
     - the mean supply current after the first 0.2 ns
   * - offset_loop, model transfer
     - 200 us operating-point transient below 50 C
     - the offset loop's settling at 1 mA (section 3.11)

6.8 Burst start without an ac source
------------------------------------
The first deck of the burst-start figure divided by a transimpedance of
zero and every run failed (vce bench, ff_cold), because the photocurrent of
the vce bench is a behavioural source with no ac part. A current source with
no DC and an ac magnitude of 1 now drives the input in the one-point ac run.

7. Layout of tia_pair
=====================

These failures were met while drawing tia_pair with layout/tia_pair.py and
taking it through ``signoff run signoff/tia_pair.toml --only drawn``.

7.1 Via landings
----------------
Stacks built from the kit's via_stack cell with a single cut left Metal2 to
Metal4 landings under their minimum area (M2.d, M3.d, M4.d, 40 errors on the
first half). The script draws its own stacks with 0.5 um landings.

7.2 Top plate of a large cmim
-----------------------------
The TopMetal1 plate of a 30 um cmim lies 0.49 um inside the MIM, while that
of a 5 um cmim overhangs it by 0.04 um. A strap aligned to the MIM edge left a
1.09 um wide piece of TopMetal1 (TM1.a). Straps are now aligned to the plate
that the PCell draws.

7.3 Shorts and opens found by LVS
---------------------------------
The Metal2 landing of the k riser's stack overlapped the drain bar of MP, so
k and kp were one net. The well ties of MPS and MPL took their via off the
tie's metal and left the n-well floating. The gate of MLD was joined to its
drain but not to the other gates of the limiter. Each was moved or joined.

7.4 Latch-up spacing of MP
--------------------------
MP with 20 um fingers and one tie row left the far end of its active 21.6 um
from a well tie (LU.a). MP now has a tie row on each side.

7.5 Resistor head on a substrate tie
------------------------------------
RK2 was placed with its head on the substrate tie row (EXTB.c, Cnt.f, CntB
rules). It moved up and reaches the tie through Metal1.

7.6 Margin lost in extraction
-----------------------------
With CF at 1.75 um square (4.9 fF) the channel gave 8.80 GHz, 61.0 degrees of
TIA loop margin and 0.15 dB of peaking at ss_hot on the schematic, and 7.96
GHz, 50.5 degrees and 1.40 dB with the extracted pair (ac and tia_loop benches,
ss_hot). The drawn x node carries 18.6 fF of wiring, k 14.9 fF and e 8.3 fF
(``signoff extract``). CF is now 2.4 um square, about 9 fF, which gives 56.9
degrees, 0.52 dB and 7.43 GHz at ss_hot on the extracted pair. The bandwidth
stretch goal of 8 GHz is missed there, and a CF of 1.9 um still gave only 7.86
GHz, with 1.2 dB of peaking.

7.7 Redraw for supply rejection
-------------------------------
RXF and the 36 um CXF above the halves were taken out, and xs and xr now leave
the halves on mirrored Metal3 stubs. At 5 GHz a load on xr alone spoils the
cancellation quickly: 5 fF more on xr raised the supply figure at tt from 57
to 68 uA/V, and 20 fF to 122 uA/V (scratch runs of the supply deck on the
extracted pair), so the two stubs are kept mirror images. RS now drops on
Metal1 to the substrate tie row below it instead of joining the source bar
of MP. CQ sits above CBP in each half, its bottom plate joined on Metal5 to
the vee plate of CCASF, and the riser from RC ends below CQ, because a via
stack through the bottom plate would join vccl to vee. The pair went from
35542 to 34969 um2 and passes DRC, LVS and its loop row (``signoff run
signoff/tia_pair.toml``). The planted fault's patch moved by 8 lines and was
regenerated with the same slip.

7.8 Coupling to the replica input
---------------------------------
The extraction gives the replica input 0.28 fF to vbp, whose Metal5 riser
runs down the gap between the halves, and the signal input none. vbp follows
vccs, so this alone gives about 9 uA/V at 5 GHz (computed). Removing it from
the extracted netlist moved the supply figure at tt by about 1 uA/V (scratch
run), so it is left as drawn.

8. Real-number model
====================

8.1 Pole pair fitted to the flat band
-------------------------------------
The first fit of the pole pair read a natural frequency of 50 GHz at tt, and
the model's bandwidth came out 519 % above the transistors' (model bench, tt).
Two faults added up. The normalised frequency of the fitted response carried
a factor 2 pi too many, and the fit weighed every point of a log grid alike,
so the flat decade below 1 GHz outvoted the peaking and the roll-off. The
response now uses f over the natural frequency, and the fit runs on a linear
grid from 100 MHz to the 6 dB point. The known-answer tests of the fit now
compare with the closed form of the bandwidth of a pole pair, which the
faulty pair would have failed.

8.2 Blocks with the offset loop held open
-----------------------------------------
The post-amplifier and the driver were first run as separate decks driven at
their DC levels, with the offset loop as a load on the driver. With its loop
open, the loop's integrator winds to a rail, and the operating point was lost
at hbt_slow_hot. The DC sweep of the transfer, with the sink drive held by a
source, lost its operating point at tt and ff_cold the same way. The three
block transfers are now taken in one run of the channel with the loop's output
held at its level at the mean, each block loaded by the real next stage, and
the transfer over 0 to 2 mA is a 200 ns ramp from the settled 1 mA point with
the loop closed, far too slow for the loop to follow.

8.3 Rounded step of the record testbench
----------------------------------------
The step of the record testbench came out 2001 fs for 2000 fs and stretched a
PRBS31 record by 3.3 ns, because a cast from real to integer in SystemVerilog
rounds, and 0.5 had been added before it. The step and the step count are now
taken with $floor.

8.4 Model bandwidth taken with the offset
-----------------------------------------
The model's step ran with the offset of mean plus 3 sigma, 4.5 uA at tt, so
the step sat about 10 mV up the output limiter's tanh, whose curvature bent
it. The model's bandwidth read 0.5 MHz lower than without the offset, and the
difference to the transistors 0.294 % instead of 0.289 % at tt (runs of the
model bench before and after the split, extracted pair). The transistors'
ac run has no mismatch, so the step now runs without offset, and the bench
model needs neither the 40 offset samples nor the noise run.

8.5 Sink drive held by a source in the block runs
-------------------------------------------------
The block runs held the node between offset_loop and tia_pair with an ideal
voltage source, which took the sink follower and its output impedance out of
the block transfers. They now hold the loop's integrator node with 1 F, so
that the follower drives the sinks as in the channel. The tia_pair transfer
moved by at most 0.0005 dB from 100 MHz to 20 GHz and 0.0024 dB near 35 MHz,
and the model's bandwidth by 0.1 MHz at tt and ss_hot (bench model, extracted
pair). No port reaches the integrator node, so the capacitor names it by its
flattened path, xdut.xloop.vint. A capacitor on a misspelt path floats
silently under rshunt, and a scratch run with one gave the integrator 9.3
times the output swing at 1 kHz. The bench therefore stops when the
integrator moves by more than 1e-6 of the output there.

8.6 Time of the PRBS31 record
-----------------------------
The bench model_records took about 4.5 CPU-minutes a corner with eight runs
at a time, close to the 5 allowed for a bench run, and the PRBS31 record in
Icarus took 130 s of it at 50 steps a bit. The pole pair is updated exactly
for an input held over the step, so the record now takes 20 steps a bit and
writes every second step, 10 samples a bit as before. Against 50 steps the
deterministic jitter moved from 13.263 to 13.243 ps at ss_hot and from 10.64
to 10.62 ps at hbt_slow_hot, and the noisy eye by about 1 mV, since the noise
sequence is drawn anew (signoff sim of model_records at both corners). A
corner then took about 3.2 CPU-minutes.

9. Limiting amplifier
=====================

The failures below were met while the LA was built. Block runs were scratch
ngspice decks on the cells' xschem netlists with the LA's bias from a second
instance of bias, and bench runs were ``signoff sim`` of signoff/limiter.toml
on the schematic netlists.

9.1 Cherry-Hooper loop below unity
----------------------------------
The first ch_stage had 300 ohm loads at loadp and loadn against 1.5 kohm of
feedback, and its local loop gain stayed below 0 dB at every frequency and
corner (-3.4 dB at tt and -4.4 dB at ss_hot at 100 MHz, block run), so the
phase-margin row had no figure. RF carries a whole V_BE, from the load node
down to the follower's emitter, so its DC current must come through the
load, and the load-to-output gain is capped near 5 by the 0.24 V output
drop. Together these hold the loop gain below about 1.3 whatever the sizes.
A degenerated cross-coupled pair at loadp and loadn now adds about 3.7 mS of
negative conductance a side, below the 5.8 mS of the load and RF, and RF
came down to 800 ohm with 1.1 mA follower sinks. The loop gain is now 5.3 to
9.8 dB with 76 to 98 deg of margin (ch_loop at the four corners).

9.2 LOS rectifier on the first stage
------------------------------------
On the first stage's output the assert threshold is about 21 mV a side,
where an emitter-coupled rectifier is square-law (slope of the common emitter
about 0.19 against the differential input), so the rectifiers' own level
mismatch of about 0.7 mV was a quarter of the rectified signal. The spread
of the assert level was estimated at 25 to 30 % sigma over mean (block run
and hand analysis). The detector now taps the second stage's output, where
the threshold is about 60 mV a side and the rectifier nearly linear.

9.3 LOS comparator on the filter node
-------------------------------------
The first comparator was an NMOS pair on the filter outputs, about 1.25 V
above ground. It released LOS right after asserting in a slow ramp (block
run at tt), its first pole lay near 0.8 us, and its tail sat at 0.43 V at
ss_cold. The comparison is now made in current: RK joins the filter input
to the reference rectifier's emitter, and the rectifiers' collector currents
drive an npn pair of four instances a side, then MOS gain stages.

9.4 Amplitude at the LA input
-----------------------------
The LOS block runs counted the source voltage behind 2 x 50 ohm as the
input amplitude, twice the voltage at the terminated pins, so the first
thresholds were half of what they read. The benches now drive the pins'
voltage (la_harness.inc), and the threshold string RTP, RTN, RHP and RHN
was doubled in length.

9.5 Self-heating stops at ff_cold
---------------------------------
At ff_cold the transient runs with the square wave stopped with "timestep
too small" in the first stage's transconductance devices or the cross pair
as they switched (la_vce and rx_startup, 3 to 36 us after EN). A gmin of
1e-10, itl4 of 100 and the trapezoidal method did not carry them, a 2 to 5
ns step and trtol 1 did at two to three times the cost, and trtol 3 with
100 ns edges on the square wave and a 10 ns step carries every corner. A DC sweep of the held
LA (the first los_dc) stopped the same way at 8.5 mV, so los_dc and the DC
part of los ramp their inputs slowly in a transient instead.

9.6 Differential probe
----------------------
``alter vprobe1n acmag=1 acphase=180`` set only the magnitude, so the
differential Tian probe excited the common mode and read a loop gain of -51
dB. Each parameter now has its own alter line.

9.7 Step at the end of a run
----------------------------
The la_ac swing run stopped with "timestep too small" at its stop time when
the largest step was 2 ps, on the last step to the end (a step of 2.5e-24
s). A 1 ps largest step ends cleanly.

9.8 CPU time of the start-up run
--------------------------------
rx_startup over 126 us at a 10 ns step took 7.8 CPU-minutes at tt, above
the 5 allowed. A looser reltol (1e-3 or 3e-4) stopped the run at 31 to 34
us. The receiver's output is held at one side until the channel's offset
loop has slewed to the mean (29 us at tt), and it then switches at every
edge, so the run now ends at 61 us. With a 20 ns step the run at ss_cold
stopped at 40 us in the first stage's tail (timestep too small), and a
10 ns step carries it (3.6 CPU-minutes at ss_cold).

9.9 Operating point with mismatch
---------------------------------
With a mismatch draw, the first operating point of the LA lost Newton to a
NaN from the HBT self-heating model, and gmin and source stepping and
ngspice's own transient fallback failed in 5 of 18 seeds (la_offset at tt).
Start values on the LA's vccs, vbn, ibias and the loop's integrator helped
the others, and start values on every stage node made it worse. la_offset
now goes from a failed Newton straight to a 40 us transient from power-on
(``optran 0 0 0 50n 40u 0``), which carried every seed tried, at about
30 CPU-seconds a sample. A 100 ns step or 20 us of transient did not. The
LOS comparator's hysteresis makes the operating point bistable, and the
DC parts of los and los_dc failed the same way in 12 of 20 seeds and at
ss_hot and ss_cold, so they take the same fallback. The same start values
in the other benches, written for tt, stopped la_loop at ss_hot, so only
la_offset keeps them.

9.10 Threshold as a replica current
-----------------------------------
The reference string could not give the +-123 mV that 8.5 mVpp makes at the
second stage's output, because its top node would sit about 175 mV above
the tap's common mode, 0.24 V below vccs, where the PMOS mirror feeding it
leaves saturation. A version with the reference rectifier's bases on the
common mode and the threshold as a current drawn from one collector, 5.25
times the replica pair's difference current, asserted at 8.53 mVpp with
3.5 dB of hysteresis at tt, but at 12.74, 5.93 and 5.05 mVpp at ss_hot,
ss_cold and ff_cold (los bench), because the replica follows one stage's
transconductance while the tap follows two. Its operating point failed at
ss_hot in la_ac, la_loop and los and in 9 of the 20 los_dc samples
(signoff run of signoff/limiter.toml at commit c6cebdc). The string version
is back until a threshold that follows both stages and converges is found.
The first restore took the file from a commit made while the replica version
was being drawn, and ch_loop and la_loop then lost their operating point at
tt (signoff run at commit 1283ae9, stopped), so the string version was
taken again from a copy made before that work began.

9.11 CPU time of CI with the LA
-------------------------------
The clean-clone ``.ci/run`` at commit 2c7f63f took 316 CPU-minutes (48 min 20 s of wall time), above
the 200 aimed at. The LA's benches simulate the whole receiver or the whole
LA, with about four times the transistors of the channel, and a run's CPU
time grew with the number of runs at a time (rx_eye at tt: 3.7 CPU-minutes
with four runs, 6.5 with eight). The samples of la_offset and los_dc and the
transient operating points that the LOS comparator's hysteresis forces cost
most beside rx_eye, rx_startup and la_vce. The clean-clone run at commit
c8827e0, with nothing else running on an 8-core machine, took 159
CPU-minutes (24 min 28 s of wall time), within the 200. Its benches differ
from those of 2c7f63f only in the power-down runs of vce and la_vce, which
add CPU time, so the difference lies with the machine or its load, which
was not measured.
