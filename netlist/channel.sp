* channel.sp - TIA front-end channel above the leaf cells
* ---------------------------------------------------------------------------
* Leaf cells (tia_pair, postamp, driver, offset_loop, bias) come from their
* schematics. Wire loads between blocks are kit cparasitic instances.

* ---------------------------------------------------------------- open loops
.subckt channel_open in outp outn iref en vcc vee es fs er fr vso vsi rfc rfd
xcore   in xs xr es fs er fr vsi vped vcas vcasf vbp vbn vccs vee tia_pair
xpost   xr xs pp pn vbn vccs vee                                  postamp
xdrive  pp pn outp outn vbn vccs vee                              driver
xloop   outp outn vso vped ibias en vccs vee                      offset_loop
xbias   iref en vccs vcas vcasf vbp vbn vped ibias vcc vee rfc rfd bias

* wire loads
xwxs    xs   vee cparasitic c=10f    $ about 50 um from the TIA to the post-amplifier
xwxr    xr   vee cparasitic c=10f    $ the same run for the replica
xwpp    pp   vee cparasitic c=8f     $ post-amplifier abuts the driver
xwpn    pn   vee cparasitic c=8f
xwop    outp vee cparasitic c=20f    $ about 100 um to the output pins and the loop's sense pair
xwon    outn vee cparasitic c=20f
xwvs    vso  vee cparasitic c=20f    $ the loop output runs back across the channel to the sinks
.ends channel_open

* ---------------------------------------------------------------- closed loops
.subckt channel in outp outn iref en vcc vee
xopen   in outp outn iref en vcc vee e e er er vsink vsink ref ref channel_open
.ends channel
