# easylight-tia

easylight-tia is a 10 Gb/s shunt-feedback transimpedance front end for the
optical receiver of a 10G link, drawn as hard IP on IHP SG13G2. It takes the
current of a PIN photodiode (0.25 pF, 10 ohm) and drives the 100 ohm
differential input of the limiting amplifier that follows.

Each half of the input stage is a cascoded npn13G2 common emitter with an
emitter follower inside the feedback loop and an rppd feedback resistor. A
matched replica half, whose input carries a 0.25 pF cap_cmim, makes the pair
pseudo-differential. An offset loop with an sg13_hv error amplifier and a
cap_cmim integrator sinks the mean photocurrent at the signal input, so the
output sits at 0 V differential, the threshold of the next stage.

```
            +---------------- offset_loop (sg13_hv error amplifier, cap_cmim) <-----+
            | vsink                                                                  |
  PD   IN   v                                                                        |
 ---->--[ tia, signal half  ]--xs-->+----------+      +-------------------+  OUTP/OUTN
        [ tia, replica half ]--xr-->| postamp  |----->| driver, 50 ohm    |--+--> 100 ohm
         (0.25 pF cap_cmim)         +----------+      +-------------------+
  IREF, EN --> [ bias: reference, cascode and sink biases, EN buffer, supply header ]
```

## 1. Results

The figures below come from `signoff run signoff/channel.toml` on the
schematic netlists of every block (no layout is extracted yet), at the four
corners of the specification (tt; ss at 2.375 V and 85 C or -20 C; ff at
2.625 V and -20 C). The worst value over corners and photocurrents is given,
with where it occurs.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Transimpedance at 100 MHz, into 100 ohm differential | at least 60 dBohm | 63.1 dBohm | ss_hot, 200 uA | schematic |
| -3 dB bandwidth | at least 7 GHz (stretch 8) | 9.50 GHz | ss_hot, 200 uA | schematic |
| Low cutoff of the offset loop | at most 200 kHz | 68.4 kHz | ff_cold, 200 uA | schematic |
| Input noise to 7.77 GHz at 85 C, from .noise | at most 1.6 uA (stretch 1.2) | 1.202 uA | ss_hot, 25 uA | schematic |
| Offset at 200 uA, mean plus 3 sigma of 40 seeds | at most 10 uA | 7.16 uA | ss_cold | schematic |
| PRBS7 eye height at 50 uApp, typical | at least 30 mV | 72.9 mV | tt, 200 uA | schematic |
| PRBS7 eye height at 50 uApp | at least 30 mV | 65.4 mV | ss_hot, 200 uA | schematic |
| PRBS7 deterministic jitter, typical | at most 15 ps | 3.07 ps | tt, 200 uA | schematic |
| PRBS7 deterministic jitter | at most 15 ps | 3.29 ps | ss_cold, 200 uA | schematic |
| Phase margin of the TIA loop | at least 45 deg | 47.6 deg | ss_cold | schematic |
| Phase margin of the offset loop | at least 60 deg | 89.9 deg | ff_cold | schematic |
| Start-up from EN | at most 100 us | 54.0 us | ss_hot, dark | schematic |
| Largest npn13G2 V_CE | at most 1.5 V | 1.489 V | ff_cold, 1 mA | schematic |
| Power | at most 95 mW | 57.7 mW | tt, 200 uA | schematic |
| Model bandwidth against transistors | at most 10 % | not measured | | model not built |

Mismatch is run on the offset row only, with 40 fixed seeds a corner. No
block has been drawn or extracted and the real-number model does not exist
yet, so the model row is not measured. These parts stand in `signoff/pending`.

The noise stretch goal is missed by 2 nA. With IREF missing and EN high, the
largest V_CE is 2.62 V (vce bench, ff_cold, schematic). No row judges this case
because a missing reference is outside the operating conditions.

The project's own rows hold the end of the start-up run to a live channel, so
that a channel stuck in limiting cannot pass the start-up row. They give at
most 2.44 uA of input-referred output after 250 us and at least 63.5 dBohm for
a 5 uA step (ss_hot, 1 mA, schematic).

The wall time of each bench at one corner, on the 8-core machine that made
the figures above, is a benchmark only and no test is timed.

| Bench | Corner | Runs | Wall time |
|---|---|---|---|
| ac | tt | 2 | 1.7 s |
| noise | tt | 2 | 1.7 s |
| offset | tt | 40 | 8.9 s |
| eye | tt | 2 | 36 s |
| tia_loop | tt | 1 | 1.7 s |
| offset_loop | tt | 1 | 2.0 s |
| startup | tt | 3 | 15 s |
| vce | ff_cold | 3 | 35 s |
| power | tt | 1 | 4.6 s |

## 2. Use

Two commands do all set-up on a fresh machine with the tools of section 4.
The first runs the main job, the typical PRBS7 eye, and prints its figures and
writes `doc/eye_tt.png`. The second builds everything and passes the tests.

```
make eye
make check
```

`make check` netlists every schematic with xschem, runs the pytest cases of
the eye, noise and V_CE extractors, runs `signoff run` on each configuration
in `signoff/`, and prints `signoff/pending`. CI runs it through `.ci/run`,
which installs what it uses first.

`make sweep` repeats the sizing sweep of Q1 and Rf (Sizing of the input stage, section 1).
`make patterns` rewrites the generated PRBS7 pattern files in `benches/`.

## 3. Sign-off

`signoff` is a tool this project needs. It judges every row of the
specification on ngspice benches at every corner and, for drawn blocks, DRC,
LVS and the extracted netlist. Only a last line of SIGNOFF PASS is signed off.
While rows or parts are still open, the run ends in SIGNOFF OPEN and the open
items stand in `signoff/pending` with their reasons.

The channel has no clocked logic. EN is a static level that the bias block
buffers with sg13_hv inverters, so the logic checks of the specification
(self-checking bench, reset test, stock OpenROAD flow, planted logic fault)
have nothing to judge.

## 4. Files and tools

| Path | Contents |
|---|---|
| xschem/ | leaf cells: tia (inside tia_pair), tia_pair, postamp, driver, offset_loop, bias |
| netlist/channel.sp | the channel above the leaf cells (channel_open, channel) |
| benches/ | ngspice decks, one a bench, and the generated PRBS7 patterns |
| easylight/ | eye, noise and V_CE extractors, PRBS generator |
| scripts/ | sizing sweep, eye plot |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | sizing, design review, failures |

The machine needs ngspice, xschem, signoff, GNU make, Python 3 and the
IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs pytest, matplotlib and
NumPy from PyPI.
