* ============================================================================
* channel.sp - TIA front-end channel above the leaf cells
* ============================================================================
* Leaf cells (tia_pair, postamp, driver, offset_loop, bias) come from their
* schematics. Wire loads between blocks are kit cparasitic instances.

* ---------------------------------------------------------------- open loops
* Each loop is broken at a pair of ports: the follower and the feedback
* resistor of each half, the offset loop's output and the sink drive, and the
* collector of the bias reference and the emitter that closes its mirror.
.subckt channel_open in outp outn iref en vcc vee
+ signal_follower signal_feedback replica_follower replica_feedback
+ loop_output sink_drive reference_collector reference_emitter
xcore   in xs xr signal_follower signal_feedback replica_follower replica_feedback
+       sink_drive vped vcas vcasf vbp vbn vccs vee                tia_pair
xpost   xr xs pp pn vbn vccs vee                                  postamp
xdrive  pp pn outp outn vbn vccs vee                              driver
xloop   outp outn loop_output vped ibias en vccs vee              offset_loop
xbias   iref en vccs vcas vcasf vbp vbn vped ibias vcc vee
+       reference_collector reference_emitter                      bias

* wire loads
xwxs    xs   vee cparasitic c=10f    $ about 50 um from the TIA to the post-amplifier
xwxr    xr   vee cparasitic c=10f    $ the same run for the replica
xwpp    pp   vee cparasitic c=8f     $ post-amplifier abuts the driver
xwpn    pn   vee cparasitic c=8f
xwop    outp vee cparasitic c=20f    $ about 100 um to the output pins and the loop's sense pair
xwon    outn vee cparasitic c=20f
xwvs    loop_output vee cparasitic c=20f $ the loop output runs back across the channel to the sinks
.ends channel_open

* ---------------------------------------------------------------- closed loops
.subckt channel in outp outn iref en vcc vee
xopen   in outp outn iref en vcc vee e e er er vsink vsink ref ref channel_open
.ends channel
