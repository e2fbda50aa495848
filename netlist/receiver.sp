* ============================================================================
* receiver.sp - TIA channel and limiting amplifier joined
* ============================================================================
.include netlist/channel.sp
.include netlist/limiter.sp

* One EN serves both blocks, because a powered channel output on an unpowered
* LA input would forward-bias the first pair's base-collector junctions.
.subckt receiver in doutp doutn los iref iref_la en vcc vee
xchannel in outp outn iref en vcc vee                             channel
xla      outp outn doutp doutn los iref_la en vcc vee             la

* about 150 um from the channel's driver to the LA's termination
xwp     outp vee cparasitic c=30f
xwn     outn vee cparasitic c=30f
.ends receiver
