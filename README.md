# easylight-tia

easylight-tia is the analog front end of a 10 Gb/s optical receiver, drawn as
hard IP on IHP SG13G2. It turns the current of a PIN photodiode (0.25 pF,
10 ohm) into constant CML levels for the clock and data recovery that
follows, and raises a loss-of-signal flag when the light is gone. It has two
blocks on one 2.5 V supply: a shunt-feedback transimpedance channel and a
Cherry-Hooper limiting amplifier (LA) with loss-of-signal (LOS) detection.

Each half of the channel's input stage is a cascoded npn13G2 common emitter
with an emitter follower inside the rppd feedback loop. A matched replica
half, whose input carries a 0.25 pF cap_cmim, makes the pair
pseudo-differential, so supply ripple cancels between the halves. An offset
loop with an sg13_hv error amplifier and a cap_cmim integrator sinks the mean
photocurrent at the signal input, which holds the output at 0 V differential.
A cascoded post-amplifier and a back-terminated 50 ohm driver follow. The
input pair (tia_pair) is drawn, and the other blocks are schematics.

The LA terminates the channel's output in 100 ohm and amplifies it through
three Cherry-Hooper stages, each a degenerated transconductance pair into a
transimpedance pair whose rppd feedback is closed through emitter followers,
to a 12 mA driver with 50 ohm back-termination. Its own offset loop senses
the last stage and corrects at the first stage's load. The LOS detector
rectifies the second stage's output against a matched reference rectifier
and asserts LOS through a comparator with resistor-ratio hysteresis. The LA
is schematic throughout.

```
            +--- offset_loop <---------------------+         +--- la_offset_loop <---------------+
            |                                      |         |                                   |
  PD  IN    v                                      |         v                                   |
 ---->--[ tia_pair ]--[ postamp ]--[ driver ]--+---+--[ la_input ]--[ ch_stage ]x3--------+--[ la_driver ]--> DOUTP/DOUTN
                                               |      100 ohm      (second stage's output) |      100 ohm, CML
                                      OUTP/OUTN (100 ohm diff)              +--> [ los_detector ] --> LOS
  IREF, EN --> [ bias ]                                    IREF_LA, EN --> [ bias, second instance ]
```

![Layout of tia_pair](doc/tia_pair_layout.png)

## 1. Headline figures

The table gives the worst figure over the five corners of the sign-off (tt,
ss_hot, ss_cold, ff_cold and hbt_slow_hot) from `signoff run
signoff/channel.toml` at commit 9fd21c9, with
tia_pair as its extracted layout (parallel MOS fingers merged) and the other
blocks as schematic netlists. The datasheet, doc/datasheet.rst, gives every
row, the pins, conditions, curves, the real-number model and the known
limitations.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Transimpedance at 100 MHz, into the LA's 100 ohm differential input | at least 60 dBohm | 62.70 dBohm | hbt_slow_hot |
| -3 dB bandwidth into the LA, against the low-frequency level | at least 7 GHz | 7.23 GHz | ss_hot, 200 uA |
| Input noise to 7.77 GHz at 85 C, dark and 25 uA, from .noise | at most 1.6 uA | 1.26 uA | hbt_slow_hot, 25 uA |
| Input noise at 200 uA and 85 C (own row) | at most 1.6 uA | 1.44 uA | hbt_slow_hot |
| Offset at 200 uA, mean plus 3 sigma of 40 seeds | at most 10 uA | 4.68 uA | ss_cold |
| PRBS7 eye height at 50 uApp, typical | at least 30 mV | 98.6 mV | tt, 200 uA |
| PRBS7 eye height at 50 uApp | at least 30 mV | 64.5 mV | hbt_slow_hot, 200 uA |
| PRBS7 deterministic jitter | at most 15 ps | 3.99 ps | ss_hot, 200 uA |
| VCC ripple referred to the input, 1 MHz to 5 GHz (own row) | at most 100 uA/V | 69.1 uA/V | hbt_slow_hot |
| Largest npn13G2 V_CE at 2.625 V and -20 C, power-down included | at most 1.5 V | 1.352 V | ff_cold, 1 mA |
| Power at tt | at most 95 mW | 57.9 mW | tt, 200 uA |
| Model bandwidth against the transistors | at most 10 % | 0.20 % | ff_cold |

The receiver's rows, channel and LA together, and the LA's own rows are
judged by `signoff run signoff/limiter.toml`. The table gives the worst
figure over its four corners (tt, ss_hot, ss_cold and ff_cold) from that run
at commit 9fd21c9, with tia_pair extracted and every
other block, the LA's cells included, as schematic netlists. Rows marked open stand in
signoff/pending with their reasons.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Receiver PRBS7 eye height at DOUTP/DOUTN, tt, 10 and 500 uApp | at least 300 mV | 601.8 mV | tt iamp=500u iavg=200u |
| Receiver PRBS7 eye height, 10 uApp | at least 300 mV | 577.3 mV | ff_cold iamp=10u iavg=200u |
| Receiver PRBS7 deterministic jitter, tt, 10 and 500 uApp | at most 12 ps | 4.451 ps | tt iamp=500u iavg=200u |
| Receiver PRBS7 deterministic jitter, 10 uApp | at most 12 ps | 5.595 ps | ss_hot iamp=10u iavg=200u |
| LOS assert, PRBS7 amplitude at the LA input | 6 to 12 mVpp | not measured (open) | |
| LOS hysteresis | 2 to 4 dB | not measured (open) | |
| LOS assert spread, sigma over mean of 20 seeds, DC method | at most 0.09 ratio | not measured (open) | |
| Phase margin of a Cherry-Hooper stage loop | at least 45 deg | 75.66 deg | ss_cold |
| Phase margin of the LA offset loop | at least 60 deg | 79.93 deg | ff_cold |
| Settling from EN rising | at most 100 us | 36.75 us | ss_cold iamp=50u iavg=200u |
| Largest LA npn13G2 V_CE at 2.625 V and -20 C, power-down included | at most 1.5 V | 1.428 V | ff_cold iavg=1m |
| LA gain, 2 x 50 ohm source into 100 ohm (own row) | at least 38 dB | 41.39 dB | ss_hot |
| LA -3 dB bandwidth (own row) | at least 9.5 GHz | 9.513 GHz | ss_hot |
| LA output swing (own row) | 500 to 800 mVpp | 614.4 mVpp | ff_cold |
| LA supply current at tt (own row) | at most 32 mA | 30.38 mA | tt |
| LA input offset, mean plus and minus 3 sigma of 40 seeds (own row) | -0.5 to 0.5 mV | not measured (open) | |
| Low cutoff of the LA loop (own row) | at most 100 kHz | 71.7 kHz | ff_cold |
| LOS assert, DC method against PRBS7 (own row) | -1 to 1 dB | not measured (open) | |

## 2. Use

Two commands do all set-up on a fresh machine with the tools of section 4.
The first runs the main job, the typical PRBS7 eye, prints its figures and
writes doc/eye_tt.png. The second builds everything, runs the tests and signs
off. `make rx-eye` runs the receiver's eye at tt, through the channel and
the LA, and writes doc/rx_eye_tt.png. `make help` lists the other targets.

```
make eye
make check
```

## 3. Sign-off

`signoff` is a tool this project needs. It judges every row of the
specification on ngspice benches at every corner and, for a drawn block, DRC,
LVS and the extracted netlist. Only a last line of SIGNOFF PASS is signed off.
Open items stand in `signoff/pending` with their figures or reasons, and CI
prints that list.

| Configuration | Kind | Judges | Verdict |
|---|---|---|---|
| signoff/channel.toml | models | every row of the channel on ngspice benches, tia_pair extracted | SIGNOFF PASS |
| signoff/tia_pair.toml | analog | DRC, LVS and extraction of the drawn pair, its loop margin | SIGNOFF PASS |
| signoff/limiter.toml | models | every row of the LA and the receiver on ngspice benches, LA schematic, tia_pair extracted | SIGNOFF OPEN |

Four planted faults are caught: the offset loop's clamp resistor ten times
too short (row startup_final), the post-amplifier's peaking capacitor left out
of its sheet (the model's own bandwidth), the replica capacitor strapped to
the signal input in the layout (LVS), and the LA loop's sense capacitor drawn
260 um square instead of 26 um (row la_loop_phase_margin). Neither block has
clocked logic. EN is a static level that each bias instance buffers with
sg13_hv inverters, and LOS is a comparator with an sg13_hv output stage, so
the logic checks of the specification have nothing to judge.

The last `.ci/run` on a clean clone (commit 6aa4069, an empty HOME, nothing
else running) took 20 min 56 s of wall time and 137 CPU-minutes (user and
system time of `time bash .ci/run`) on an 8-core machine with eight runs at a
time, within the 200 CPU-minutes at which a 2-core machine would still finish
inside CI's limit. The same measure has varied by more than the design
changes explain: the run at commit 2c7f63f took 316 CPU-minutes in an
earlier session, and one commit of the channel took 134 and 290 on two
machines of the same kind. The LA's benches run the whole receiver
or the whole LA, about four times the transistors of the channel. These are
benchmarks only, and no test is timed.

## 4. Files and tools

| Path | Contents |
|---|---|
| xschem/ | leaf cells: tia (inside tia_pair), tia_pair, postamp, driver, offset_loop, bias, la_input, ch_stage, la_offset_loop, los_detector, la_driver |
| layout/ | the drawing script of tia_pair and the script of its picture |
| netlist/channel.sp | the channel above the leaf cells (channel_open, channel) |
| netlist/limiter.sp | the LA above its leaf cells (la_open, la) |
| netlist/receiver.sp | channel and LA joined (receiver) |
| benches/ | ngspice decks, one a bench, the model bench's decks, generated stimuli |
| model/ | the real-number SystemVerilog model of the channel and its record testbench |
| easylight/ | eye, noise, V_CE, overload, settling and LOS-level extractors, PRBS generator, model fits and benches, finger merge of the extraction |
| scripts/ | sizing sweep, datasheet tables and curves, crossed-corner runs |
| signoff/ | configurations, the locked limits, the pending list |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, sizing, design review, crossed corners, design failures, pictures |

The machine needs ngspice, xschem, KLayout, Magic, netgen, Icarus Verilog,
signoff, GNU make, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`.
`.ci/run` installs make and Icarus from the distribution when they are
missing, and pytest, matplotlib and NumPy from PyPI. `make schematics` needs
ImageMagick.
