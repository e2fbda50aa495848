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
