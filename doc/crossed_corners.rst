=====================================
Crossed corners
=====================================

1. Method
=========

The four corners of the specification move process, supply and temperature
together. A die can see them crossed, so every bench of the channel was also
run once at the seven corners below, outside CI, with

::

   make crossed STAGE=before       # or after, extracted

which runs ``signoff sim`` on scripts/crossed.toml (the channel's cells and
benches with the specification's rows and the corners below) one corner at a
time, and writes the verdict that signoff prints for each row into
doc/crossed/STAGE.csv. The verdicts and figures in the tables are signoff's,
and the tables are generated files. A row of the specification that names
fewer corners (the typical eye, offset, V_CE, power) is run at the crossing all
the same. The first table also holds the project's own start-up rows, judged.
In the later tables the project's own rows are not judged at the crossings,
and their figures (peak_db, dip_db, final_ua, zt_step_dbohm, the V_CE with
IREF open and the reference loop's margin) are printed as they come, one line
a run.

The crossings are listed in the table below.

=================  ========  ======  ======  ======  ======  ======
Corner             MOS       Supply  Temp    HBT     Res     Cap
=================  ========  ======  ======  ======  ======  ======
ff_hot_lv          ff        2.375   85      bcs     bcs     bcs
ff_hot_hv          ff        2.625   85      bcs     bcs     bcs
ss_cold_hv         ss        2.625   -20     wcs     wcs     wcs
hbt_slow_hot       tt        2.375   85      wcs     bcs     bcs
hbt_fast_cold      tt        2.625   -20     bcs     wcs     wcs
sf_hot             sf        2.375   85      wcs     wcs     typ
fs_cold            fs        2.625   -20     bcs     bcs     typ
=================  ========  ======  ======  ======  ======  ======

2. First channel
================

The first run was made on the schematic netlists of the first channel, before
the repairs of the design review (Design review, section 3). Four rows missed
at the crossings: V_CE at ff_hot_hv and ss_cold_hv, the final output of the
start-up run at hbt_slow_hot, and the noise stretch goal at hbt_slow_hot.

.. csv-table:: Crossed corners, first channel, schematic
   :file: crossed/before.csv
   :header-rows: 1

3. Mended channel, schematic
============================

The second run was made on the schematic netlists after the repairs of the
design review, with tia_pair from its schematic and its drawn feedback
capacitor (2.4 um square), so that it differs from the extracted run below
only by the drawn wiring::

   make crossed STAGE=after CROSSED_FLAGS="--schematic -j 4"

Every row that missed in the first run is met: the largest V_CE is 1.42 V
(ss_cold_hv, 1 mA), the end of the start-up run 1.22 uA (hbt_slow_hot, 1 mA),
the noise 0.93 uA (hbt_slow_hot). The TIA loop margin is 67.3 degrees or more,
and the peaking about 0.001 dB. Four entries are not met:

- offset at ff_hot_lv: 5 of the 40 mismatch samples lost the operating point
  in ngspice (Design failures, section 3.6), so the row has no figure there;
- V_CE at ff_hot_hv, 1 mA: the burst stopped on a 3e-24 s step with the bench's
  2.5 ps step of that day (Design failures, section 3.5);
- V_CE at fs_cold, 1 mA: the operating point of the burst run did not
  converge;
- the bandwidth stretch goal at sf_hot: 7.81 GHz against 8 GHz.

.. csv-table:: Crossed corners, mended channel, schematic
   :file: crossed/after.csv
   :header-rows: 1

4. Mended channel, extracted pair
=================================

The third run was made with tia_pair from its extracted layout and the other
blocks from their schematics::

   make crossed STAGE=extracted CROSSED_FLAGS="-j 4"

The drawn wiring takes the TIA loop margin to 56.1 to 58.6 degrees and the
bandwidth to 7.51 GHz at sf_hot, the lowest crossing; every binding row is met
where it has a figure. The lowest transimpedance is 63.65 dBohm and the lowest
eye 70.4 mV (hbt_slow_hot), the largest noise 0.939 uA (hbt_slow_hot), the
largest offset 5.22 uA (hbt_slow_hot), the longest start-up 58.8 us (sf_hot),
and the largest V_CE 1.42 V (ss_cold_hv). Not met:

- offset at ff_hot_lv: 7 of the 40 samples lost the operating point;
- V_CE at sf_hot, 1 mA: the burst stopped on a 3e-24 s step with the 2.5 ps
  step of that day;
- V_CE at fs_cold, 1 mA: the operating point of the burst run did not
  converge;
- the bandwidth stretch goal at sf_hot: 7.51 GHz.

.. csv-table:: Crossed corners, mended channel, extracted pair
   :file: crossed/extracted.csv
   :header-rows: 1

5. V_CE at a 1 ps step
======================

The burst of the vce bench now runs at a 1 ps step (Design failures, section
3.5), and the vce bench alone was run again at the crossings. On the
schematic, at all seven::

   python3 scripts/crossed.py --schematic --bench vce -j 4 after-vce

.. csv-table:: Crossed corners, V_CE at a 1 ps step, schematic
   :file: crossed/after-vce.csv
   :header-rows: 1

On the extracted pair, at the three crossings where the burst stopped or came
closest to the limit, with
``signoff sim scripts/crossed.toml vce --corner sf_hot,fs_cold,ff_hot_hv``:

=========  ========  ========  ==============================
Corner     Dark      200 uA    1 mA
=========  ========  ========  ==============================
sf_hot     0.998 V   1.007 V   1.336 V
fs_cold    1.260 V   1.266 V   1.346 V, scratch run with start values
ff_hot_hv  1.341 V   1.349 V   1.419 V
=========  ========  ========  ==============================

The stops at ff_hot_hv (schematic) and sf_hot (extracted) are gone, and the
finer step finds 1.460 V at ss_cold_hv, 1 mA, where 2.5 ps found 1.422 V. At
fs_cold the operating point of the 1 mA burst run still does not converge, on
either netlist. Start values from the end of the converged start-up run
carried it in a scratch copy of the bench, and the whole burst then gave
1.346 V (Design failures, section 3.5). The values are not in the project's
bench, so a rerun of the crossed runs still has no figure there.

6. Start-up after the supply-rejection repair
=============================================

The replica output filter was removed and RQ and CQ were added to each half
for supply rejection (Design failures, sections 2.10 and 2.11), and the
post-amplifier's CD was enlarged (section 5.9 there). The tables above were
made before these changes and were not run again in full. The start-up bench
alone was run at the seven crossings on the extracted pair, at 0, 200 uA and
1 mA, with::

   python3 scripts/crossed.py --bench startup -j 6 startup

Every run starts with the full transimpedance. The table gives the settling
time judged against the specification's 100 us, and the final output and the
step transimpedance of each run.

.. csv-table:: Crossed corners, start-up, extracted pair
   :file: crossed/startup.csv
   :header-rows: 1
