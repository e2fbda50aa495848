# easylight-tia

easylight-tia is a 10 Gb/s shunt-feedback transimpedance front end for the
optical receiver of a 10G link, drawn as hard IP on IHP SG13G2. It takes the
current of a PIN photodiode (0.25 pF, 10 ohm) and drives the 100 ohm
differential input of the limiting amplifier that follows.

Each half of the input stage is a cascoded npn13G2 common emitter with an
emitter follower inside the feedback loop, an rppd feedback resistor and a
small cap_cmim across it. A matched replica half, whose input carries a
0.25 pF cap_cmim, makes the pair pseudo-differential, and its output goes
unfiltered to the post-amplifier, so that supply ripple cancels between the
halves. An offset loop with an
sg13_hv error amplifier and a cap_cmim integrator sinks the mean photocurrent
at the signal input, so the output sits at 0 V differential, the threshold of
the next stage. The sink current is limited near 1.45 mA by a current mirror,
and the integrator clamp tracks that limit. A cascoded post-amplifier and a
cascoded, back-terminated 50 ohm driver follow.

```
            +---------------- offset_loop (sg13_hv error amplifier, cap_cmim) <-----+
            | vsink                                                                  |
  PD   IN   v                                                                        |
 ---->--[ tia, signal half  ]--xs------------->+----------+   +----------------+  OUTP/OUTN
        [ tia, replica half ]--xr-------------->| postamp  |-->| driver, 50 ohm |--+--> 100 ohm
         (0.25 pF cap_cmim)                     +----------+   +----------------+
  IREF, EN --> [ bias: reference, cascode and sink biases, EN buffer, supply header ]
```

The pair (tia_pair) is drawn. Its two halves are one cell placed twice,
mirrored about the axis between them, with the input sinks, the replica
capacitor and the sink limiter below the inputs.

![Layout of tia_pair](doc/tia_pair_layout.png)

The datasheet, doc/datasheet.rst, gives the pins, operating conditions,
characteristics over the corners, typical curves, the real-number model,
application notes and known limitations. This page keeps a summary.

## 1. Results

The figures below come from `signoff run signoff/channel.toml` with tia_pair
as its extracted layout and the other blocks as schematic netlists, at the
four corners of the specification (tt; ss at 2.375 V and 85 C or -20 C; ff at
2.625 V and -20 C). The worst value over those corners and photocurrents is
given, with where it occurs.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Transimpedance at 100 MHz, into 100 ohm differential | at least 60 dBohm | 66.35 dBohm | ss_hot, 200 uA | tia_pair extracted |
| -3 dB bandwidth | at least 7 GHz (stretch 8) | 7.43 GHz | ss_hot, 200 uA | tia_pair extracted |
| Low cutoff of the offset loop | at most 200 kHz | 86.8 kHz | ff_cold, 200 uA | tia_pair extracted |
| Input noise to 7.77 GHz at 85 C, from .noise | at most 1.6 uA (stretch 1.2) | 0.898 uA | ss_hot, 25 uA | tia_pair extracted |
| Offset at 200 uA, mean plus 3 sigma of 40 seeds | at most 10 uA | 4.97 uA | ss_cold | tia_pair extracted |
| PRBS7 eye height at 50 uApp, typical | at least 30 mV | 106.2 mV | tt, 200 uA | tia_pair extracted |
| PRBS7 eye height at 50 uApp | at least 30 mV | 97.7 mV | ss_hot, 200 uA | tia_pair extracted |
| PRBS7 deterministic jitter, typical | at most 15 ps | 1.30 ps | tt, 200 uA | tia_pair extracted |
| PRBS7 deterministic jitter | at most 15 ps | 3.55 ps | ss_hot, 200 uA | tia_pair extracted |
| Phase margin of the TIA loop | at least 45 deg | 56.3 deg | ss_cold | tia_pair extracted |
| Phase margin of the offset loop | at least 60 deg | 89.8 deg | ff_cold | tia_pair extracted |
| Start-up from EN | at most 100 us | 59.7 us | ss_hot, 1 mA | tia_pair extracted |
| Largest npn13G2 V_CE | at most 1.5 V | 1.353 V | ff_cold, 1 mA | tia_pair extracted |
| Power | at most 95 mW | 58.2 mW | tt, 200 uA | tia_pair extracted |
| Model bandwidth against transistors | at most 10 % | 0.39 % | hbt_slow_hot | model fitted to the extracted pair |

Mismatch is run on the offset row only, with 40 fixed seeds a corner. The
real-number model (model/tia_model.sv, Icarus) is fitted at every corner to
block runs of the same netlists by the command bench model, which judges its
bandwidth, and fitted again by the bench model_records, which runs its
2^16-bit PRBS31 and 2 mApp overload records (Datasheet, section 7). The
bandwidth stretch goal is missed at ss_hot.
There the schematic gave 8.80 GHz, and the drawn pair's wiring with the larger
feedback capacitor that restores its loop margin brings it to 7.43 GHz
(Design failures, section 7.6).

The project holds the channel to more than the specification. Its own rows
are judged in the same run, and one crossed corner, hbt_slow_hot (tt MOS, HBTs
slow, resistors and capacitors fast, 2.375 V, 85 C), is added to the four,
because the sink range, the start-up and the transimpedance were shortest
there. Every row without a corner list of its own runs at hbt_slow_hot too.
The table gives the project's rows, with the same run.

| Own row | Limit | Worst | Where |
|---|---|---|---|
| Output at the end of the start-up run, input-referred | within 10 uA | 1.22 uA | hbt_slow_hot, 1 mA |
| Transimpedance of a 5 uA step after start-up | at least 60 dBohm | 63.8 dBohm | hbt_slow_hot |
| Peaking above the 100 MHz transimpedance | at most 1.0 dB | 0.60 dB | ss_cold |
| Largest V_CE, ss at 2.625 V and -20 C | at most 1.5 V | 1.462 V | 1 mA |
| Largest V_CE, ff at 2.625 V and 85 C | at most 1.5 V | 1.419 V | 1 mA |
| Largest V_CE with IREF open and EN high | at most 1.5 V | 0.114 V | hbt_slow_hot |
| Phase margin of the bias reference loop | at least 60 deg | 71.5 deg | hbt_slow_hot |
| Output common mode below VCC | 0.19 to 0.27 V | 0.206 to 0.256 V | ff_cold, ss_hot |
| Standby current, EN low | at most 1 uA | 0.027 uA | hbt_slow_hot |
| Model's own bandwidth | at least 7 GHz | 7.41 GHz | ss_hot |
| Model's PRBS31 eye height, noise and offset included | at least 30 mV | 44.4 mV | hbt_slow_hot |
| Model's PRBS31 deterministic jitter | at most 15 ps | 13.7 ps | ss_hot |
| Model's 2 mApp overload eye, closed as on the transistors | at most 0 mV | -383.7 mV | hbt_slow_hot |
| Model's recovery after the overload burst | at most 110 ns | 97.9 ns | hbt_slow_hot |

At hbt_slow_hot the transimpedance is 63.65 dBohm, the bandwidth 8.22 GHz, the
noise 0.939 uA and the eye height 70.4 mV. Every bench was also run once at
seven crossed corners outside CI, before the repairs, after them and on the
extracted pair (Crossed corners). In the crossed runs on the extracted pair,
every binding row is met at every crossing where it has a figure. The offset
at ff_hot_lv has none (7 of 40 mismatch samples lose the operating point in
ngspice) and stands in `signoff/pending` with the bandwidth stretch goal,
7.51 GHz at sf_hot in the same runs. The V_CE of the 1 mA burst at fs_cold,
whose operating point does not converge in the bench, is 1.346 V in a
scratch run with start values (Design failures, section 3.5).

The ac bench also prints the deepest dip below the 100 MHz value between 300
kHz and 100 MHz (dip_db, 0.4 dB at worst). It is the self-heating of the
output stages, which the ac analysis of ngspice reads with the wrong sign, so
in a transient the low-frequency gain is about 0.4 dB higher instead (Design
failures, section 3.3).

The drawn pair passes the kit's DRC deck and LVS (`signoff run
signoff/tia_pair.toml`), and its own row, the TIA loop phase margin on the
extracted pair with the post-amplifier, sinks and bias as loads, gives 56.3
degrees at worst.

The wall time of a whole `.ci/run` on the 8-core machine that made the figures
above is given in section 3. It is a benchmark only, and no test is timed.

## 2. Use

Two commands do all set-up on a fresh machine with the tools of section 4.
The first runs the main job, the typical PRBS7 eye, and prints its figures and
writes `doc/eye_tt.png`. The second builds everything and passes the tests.

```
make eye
make check
```

`make check` netlists every schematic with xschem, draws tia_pair with
KLayout, runs the pytest cases of the eye, noise, V_CE and overload
extractors, runs
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. CI runs it through `.ci/run`, which installs what it uses
first.

The other targets are listed below.

| Target | Does |
|---|---|
| `make layout` | draws build/gds/tia_pair.gds from layout/tia_pair.py |
| `make plot` | rewrites doc/tia_pair_layout.png from the drawn pair |
| `make plots` | runs the ac, noise and eye benches at the five corners and draws the datasheet curves doc/zt_corners.png, doc/noise_density.png, doc/eye_worst.png and doc/eye_tt.png |
| `make crossed STAGE=name` | runs every bench once at the seven crossed corners and writes doc/crossed/name.csv; `CROSSED_FLAGS=--schematic` runs the pair from its schematic, and `--bench NAME` in it runs one bench |
| `make sweep` | repeats the sizing sweep of Q1 and Rf (Sizing of the input stage, section 1) |
| `make supply` | runs the supply bench at the five corners and draws doc/supply_rejection.png, the rejection of VCC ripple referred to the input |
| `make overload` | runs the overload record (a 2 mApp burst inside a 50 uApp PRBS7 stream at 1 mA) at tt on the extracted pair and prints its figures (Overload of the transistor-level channel) |
| `make model` | runs the bench model at tt: block runs, fit and the model's own bandwidth in Icarus |
| `make records` | runs the bench model_records at tt (fit with noise and offset, PRBS31 and overload records) and draws doc/model_prbs31_eye.png and doc/overload_record.png beside the record of `make overload` |
| `make schematics` | rewrites doc/tia_schematic.png from the tia sheet |
| `make patterns` | rewrites the generated PRBS7 pattern files and the overload record's stimulus in `benches/` |

## 3. Sign-off

`signoff` is a tool this project needs. It judges every row of the
specification on ngspice benches at every corner and, for drawn blocks, DRC,
LVS and the extracted netlist. Only a last line of SIGNOFF PASS is signed off.
While rows or parts are still open, the run ends in SIGNOFF OPEN and the open
items stand in `signoff/pending` with their reasons.

There are two configurations. `signoff/channel.toml` (kind models) runs every
bench on the whole channel, with tia_pair from its extracted layout.
`signoff/tia_pair.toml` (kind analog) judges the drawn pair's DRC, LVS and
extraction, and its phase-margin row on the extracted pair alone. Its bench
takes the neighbouring blocks as plain subcircuits from build/netlist/plain.
The configurations carry three planted faults: the offset loop's clamp
resistor ten times too short, caught by startup_final; the post-amplifier's
degeneration capacitor left out of its sheet, caught by the model's own
bandwidth row; and the replica capacitor strapped to the signal input,
caught by LVS.

A whole `.ci/run` on a clean clone took 29 min 0 s of wall time on the
8-core machine that made the figures of section 1 (the last run before this
text, which gave the same figures). Most of the model's share is the bench
model_records, with its 40 offset samples and its records at each of the
five corners. The planted fault on the model's bandwidth reruns only the
bench model, which took 58 CPU-seconds at tt against 11.4 CPU-minutes for
model_records (signoff sim with -j 1 on a loaded machine, commit dd3c05c).
It is a benchmark only; no test is timed.

The channel has no clocked logic. EN is a static level that the bias block
buffers with sg13_hv inverters, so the logic checks of the specification
(self-checking bench, reset test, stock OpenROAD flow, planted logic fault)
have nothing to judge.

## 4. Files and tools

The repository is laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | leaf cells: tia (inside tia_pair), tia_pair, postamp, driver, offset_loop, bias |
| layout/ | the drawing script of tia_pair and the script of its picture |
| netlist/channel.sp | the channel above the leaf cells (channel_open, channel) |
| benches/ | ngspice decks, one a bench, the model bench's decks, and the generated PRBS7 patterns and overload record |
| model/ | the real-number SystemVerilog model of the channel and its record testbench |
| easylight/ | eye, noise, V_CE and overload extractors, PRBS generator, overload record, model fits and bench |
| scripts/ | sizing sweep, eye plot, datasheet curves and table, crossed-corner runs |
| signoff/ | configurations, the locked limits, the pending list |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, sizing, design review, crossed corners, failures, overload, layout and schematic pictures, datasheet curves |

The machine needs ngspice, xschem, KLayout, Magic, netgen, Icarus Verilog,
signoff, GNU make, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`;
`.ci/run` installs Icarus from the distribution when it is missing, and
`make schematics` needs ImageMagick. `.ci/run` installs pytest,
matplotlib and NumPy from PyPI.
