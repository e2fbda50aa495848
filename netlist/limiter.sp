* ============================================================================
* limiter.sp - limiting amplifier with LOS above the leaf cells
* ============================================================================
* Leaf cells (la_input, ch_stage, la_offset_loop, los_detector, la_driver)
* come from their schematics, and the LA's bias is a second instance of the
* channel's bias cell. Wire loads between blocks are kit cparasitic instances.

* ---------------------------------------------------------------- open loops
* Loop break points: the follower and the feedback resistor of each side of
* the three Cherry-Hooper stages, the last stage's output and the LA loop's
* sense inputs, and the LOS rectifier's output and the filter's input.
.subckt la_open inp inn doutp doutn los iref en vcc vee
+ follower1p feedback1p follower1n feedback1n
+ follower2p feedback2p follower2n feedback2n
+ follower3p feedback3p follower3n feedback3n
+ lastp lastn sensep sensen rectified filter_in
xterm   inp inn vccs vee                                          la_input
xs1     inp inn tapp tapn follower1p feedback1p follower1n feedback1n
+       loadp loadn vbn vccs vee                                  ch_stage
xs2     tapp tapn s2p s2n follower2p feedback2p follower2n feedback2n
+       free2p free2n vbn vccs vee                                ch_stage
xs3     s2p s2n lastp lastn follower3p feedback3p follower3n feedback3n
+       free3p free3n vbn vccs vee                                ch_stage
xdrive  lastp lastn doutp doutn vbn vccs vee                      la_driver
xloop   sensep sensen loadp loadn ibias en vccs vee               la_offset_loop
xlos    s2p s2n los rectified filter_in ibias en vccs vee         los_detector
xbias   iref en vccs vcas vcasf vbp vbn vped ibias vcc vee
+       reference reference                                       bias

* wire loads
xwtp    tapp    vee cparasitic c=8f   $ stages abut
xwtn    tapn    vee cparasitic c=8f
xw2p    s2p     vee cparasitic c=10f  $ second stage to the third and the LOS rectifier
xw2n    s2n     vee cparasitic c=10f
xw3p    lastp   vee cparasitic c=10f  $ last stage to the driver and the sense taps
xw3n    lastn   vee cparasitic c=10f
xwop    doutp   vee cparasitic c=20f  $ about 100 um to the output pads
xwon    doutn   vee cparasitic c=20f
xwsp    sensep  vee cparasitic c=10f  $ sense wires back to the loop
xwsn    sensen  vee cparasitic c=10f
xwcp    loadp   vee cparasitic c=3f   $ the correction pair sits beside the first stage
xwcn    loadn   vee cparasitic c=3f
.ends la_open

* ---------------------------------------------------------------- closed loops
.subckt la inp inn doutp doutn los iref en vcc vee
xopen   inp inn doutp doutn los iref en vcc vee
+       f1p f1p f1n f1n f2p f2p f2n f2n f3p f3p f3n f3n
+       lastp lastn lastp lastn rectified rectified               la_open
.ends la
