# verity-beat

verity-beat is a 60 GHz self-heterodyne square-law down-converter for a short-reach link on IHP SG13G2. The transmitter sends its carrier beside the data tone, and the IP squares the pair on a balanced npn13G2 pair, so the 500 MHz beat appears at the IF with no receiver oscillator and the transmitter's phase noise and frequency offset cancel. The pair's fundamental cancels at its shared collector, and a quarter-size replica pair with a quarter-scaled TIA half sets the differential IF reference. A small resistor R_t in the pair's common emitter carries only its IF current, so the pair, not the TIA, sets the top of the input range. A diode mirror biases both pairs from a bench reference current, a resistive shunt-feedback TIA turns the beat current into voltage, and emitter followers drive the 100 ohm differential load. The 60 GHz match is a lumped LC network outside the core.

```
 pad_p/pad_n        rf_p/rf_n              x_sq / x_ref          tia_p/tia_n        out_p/out_n
 100 ohm  --> match ------> sqpair --------> tia -----------------> buffer ---------> 100 ohm diff
 source      (L Q=15,       Q1,Q2 8+8 units  main: Q5, Rc, Rf, Cf   Q7,Q8 12 units   + 50 fF/side
              MIM C)        R_t 10 ohm       replica: quarter copy  R_E to gnd
                            Q3,Q4 2+2 units,
                            4 R_t
                               ^ vbias
                               +---- bias (Iref 150 uA, Qr 4 units, 4 R_t, C_B 2 pF)
             |<------------------- core (to be drawn) ----------------->|
```

## 1 Results

The table below gives every locked row with its limit and its worst value over the corners it names. All figures come from `signoff run signoff/verity_beat.toml` on the schematic netlist (kit models, estimated wire loads); the core is not drawn yet, so no figure is from an extracted layout. The values agree with that run's `spec/values.csv`.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| function_typical, beat line | 450 to 550 MHz | 500 MHz | typical | met |
| function, beat line | 450 to 550 MHz | 500 MHz | all four | met |
| conversion_gain at -35 dBm per tone | at least -17 dB | -13.47 dB | slow_hot | met |
| slope, -45 to -35 dBm | 1.8 to 2.2 dB/dB | 1.954 dB/dB | typical | met |
| p1db | at least -28 dBm | -23.90 dBm | slow_cold | met |
| if_headroom | at least 0 dB | 1.64 dB | fast_hot | met |
| if_bandwidth | at least 2 GHz | 3.88 GHz | slow_cold | met |
| s11, 58 to 64 GHz | at most -6 dB | -8.19 dB | fast_hot | met |
| mismatch_yield, 200 samples | at least 0.99 | 1.0 | slow_cold | met |
| power | at most 24 mW | 19.84 mW | typical | met |
| stability, phase margin | at least 45 deg | 122.0 deg | fast_hot | met |
| startup | 1 | 1 | all four | met |
| model_agreement | at most 1 dB | none | | model not built, pending |
| tia_crest_current (project row) | at least 0.5 | 0.128 | fast_hot | unmet, pending |

The project row tia_crest_current holds the plan's rule that Q5 keeps half its idle current at the input P1dB. Q5 keeps 13 to 39 % there, so the row stays pending, although the pair now departs from square law before the TIA clips (doc/design_notes.rst, note 3). Rows that the specification judges on the extracted core (conversion_gain, if_bandwidth, s11) are met here on the schematic only. signoff/pending lists every open item.

## 2 Gain budget

The planned budget at slow_hot (85 C, wcs HBT, bcs resistors), -35 dBm per tone, is set beside the bench figures below. Beat figures come from the beat bench of the signoff run above, the pair current from `make pairlaw`, and Z_T is the TIA's beat over the pair's. All are schematic figures.

| Term | Plan, slow_hot | Bench, slow_hot | Bench, typical | Bench figure |
|---|---|---|---|---|
| Matched source amplitude | 7.95 mV | 7.95 mV | 7.95 mV | fixture |
| Junction gain G_v | 1.4 to 1.7 | 1.64 at the base | 1.81 at the base | beat.gv |
| Beat current of the pair, with R_t | 8.6 to 12.6 uA | 8.8 uA | 15.3 uA | pairlaw.pair_beat_ua |
| TIA transimpedance Z_T | 330 ohm | 276 ohm | 331 ohm | beat.tia_beat_mv over the beat current |
| Buffer gain into the load | 0.72 | 0.70 | 0.74 | beat.buffer_gain |
| Conversion gain | -11.8 to -8.5 dB | -13.47 dB | -6.55 dB | beat.cg_db |

The plan had no R_t. It costs 1.5 dB of conversion gain at slow_hot and 1.7 dB at typical against the same circuit without it (-12.00 and -4.84 dB from signoff run on the circuit before R_t was added).

## 3 Pins

The top level `verity_beat` has the pins below. Inside, the core brings x_sq and x_ref out as test pins and closes the TIA loops at the top level (tia_p to fb_p, tia_n to fb_n).

| Pin | Direction | Function |
|---|---|---|
| pad_p, pad_n | input | 60 GHz input, 100 ohm differential, AC coupled by the match |
| iref | input | reference current, 150 uA from vcc |
| out_p, out_n | output | IF output into 100 ohm differential, idle near 0.26 V |
| vcc | supply | 1.425 to 1.575 V |
| gnd | supply | ground and substrate |

## 4 Use

`make` runs the main job, the beat bench at typical, and prints the recovered beat, the IF power and the conversion gain. `make check` runs the project's tests and then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make pairlaw` runs the squaring pair alone against square law at every corner. `make layout` draws the core, and `make check` draws it before the sign-off.

The project needs these tools on the PATH:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS means signed off (SIGNOFF OPEN means every failure is on signoff/pending) |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | device models |
| Python 3 with numpy, pytest and klayout | measurement scripts, the layout script and their tests (requirements.txt) |

The last CI run of `.ci/run` on a clean clone spent 708 s in `make check` on 8 cores.

## 5 Layout

layout/core.py draws the core from the kit's fixed npn13G2 cell and its rppd, rsil and cmim PCells, and writes build/layout/core.gds. `make layout` runs it, and `make layout-png` draws doc/core_layout.png from the GDS. The script also prints the squares of the three emitter buses and of the R_t returns, and the drawn length of each rf input, and tests/test_layout.py holds the e_sq bus at a quarter of the e_ref and e_r buses.

The rf inputs stay off the rows' Metal3 tracks. Each input reaches its eight bases through a Metal4 spine in the gap between the two pair columns on each side and a Metal5 feed between the emitter buses. The two feeds change sides between the replica and the right pair columns, so that each passes e_ref and e_r over about the same length. All rf wiring is drawn at the minimum width of 0.2 um, and each input is 141 to 143 um long.

The figures of the drawn core are given in the table below (signoff run signoff/core.toml, extracted layout).

| Figure | Value |
|---|---|
| outline | 126 by 97 um |
| area (core.area_um2) | 12,231 um2 |
| wiring capacitance (core.wiring_fF) | 248 fF |
| core IF bandwidth, worst | 3.45 GHz at slow_cold |

The wiring capacitance on each rf input is given in the table below (signoff extract signoff/core.toml core, extracted layout, in fF).

| Capacitance | rf_p | rf_n |
|---|---|---|
| total | 17.3 | 17.4 |
| to gnd | 5.4 | 5.5 |
| to e_sq | 6.7 | 6.4 |
| to the other input | 2.1 | 2.1 |
| to x_sq | 1.06 | 1.11 |
| to e_ref and e_r | 1.03 | 1.34 |

With this core extracted, the beat bench at typical gives a conversion gain of -9.65 dB, a base swing of 12.8 mV and an LO leak of -66.9 dBc (signoff sim signoff/verity_beat.toml beat --corner typical, match as on the schematic).
