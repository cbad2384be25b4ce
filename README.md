# verity-beat

verity-beat is a 60 GHz self-heterodyne square-law down-converter for a short-reach link on IHP SG13G2. The transmitter sends its carrier beside the data tone, and the IP squares the pair on a balanced npn13G2 pair, so the 500 MHz beat appears at the IF with no receiver oscillator and the transmitter's phase noise and frequency offset cancel. The pair's fundamental cancels at its shared collector, and a quarter-size replica pair with a quarter-scaled TIA half sets the differential IF reference. A diode mirror biases both pairs from a bench reference current, a resistive shunt-feedback TIA turns the beat current into voltage, and emitter followers drive the 100 ohm differential load. The 60 GHz match is a lumped LC network outside the core.

```
 pad_p/pad_n        rf_p/rf_n              x_sq / x_ref          tia_p/tia_n        out_p/out_n
 100 ohm  --> match ------> sqpair --------> tia -----------------> buffer ---------> 100 ohm diff
 source      (L Q=15,       Q1,Q2 8+8 units  main: Q5, Rc, Rf, Cf   Q7,Q8 12 units   + 50 fF/side
              MIM C)        Q3,Q4 2+2 units  replica: quarter copy  R_E to gnd
                               ^ vbias
                               +---- bias (Iref 150 uA, Qr 4 units, C_B 2 pF)
             |<------------------- core (to be drawn) ----------------->|
```

## 1 Results

The table below gives every locked row with its limit and its worst value over the corners it names. All figures come from `signoff run signoff/verity_beat.toml` on the schematic netlist (kit models, estimated wire loads); the core is not drawn yet, so no figure is from an extracted layout. The values agree with that run's `spec/values.csv`.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| function_typical, beat line | 450 to 550 MHz | 500 MHz | typical | met |
| function, beat line | 450 to 550 MHz | 500 MHz | all four | met |
| conversion_gain at -35 dBm per tone | at least -17 dB | -12.00 dB | slow_hot | met |
| slope, -45 to -35 dBm | 1.8 to 2.2 dB/dB | 2.003 dB/dB | typical | met |
| p1db | at least -28 dBm | -22.97 dBm | slow_cold | met |
| if_headroom | at least 0 dB | -0.37 dB | slow_hot | unmet, pending |
| if_bandwidth | at least 2 GHz | 3.69 GHz | slow_cold | met |
| s11, 58 to 64 GHz | at most -6 dB | -8.18 dB | fast_hot | met |
| mismatch_yield, 200 samples | at least 0.99 | 1.0 | slow_cold | met |
| power | at most 24 mW | 19.83 mW | typical | met |
| stability, phase margin | at least 45 deg | 123.0 deg | fast_hot | met |
| startup | 1 | 1 | all four | met |
| model_agreement | at most 1 dB | none | | model not built, pending |
| tia_crest_current (project row) | at least 0.5 | 0.013 | typical | unmet, pending |

The IF headroom misses at typical (-0.36 dB), slow_cold (-0.09 dB) and slow_hot (-0.37 dB) and is met at fast_hot (+5.24 dB). Except at fast_hot, the input P1dB is set by the TIA running out of current, not by the squaring pair. Alone, the pair leaves square law by 1 dB only at -16 dBm per tone at typical and stays within 1 dB up to -12 dBm at slow_cold and slow_hot (pairlaw bench). The cause and the trade are in doc/design_notes.rst, and signoff/pending lists every open item.

## 2 Gain budget

The planned budget at slow_hot (85 C, wcs HBT, bcs resistors), -35 dBm per tone, is set beside the bench figures below. The bench column is from `signoff sim signoff/verity_beat.toml beat pairlaw --corner typical,slow_hot` and the ifbw bench of the run above, all on the schematic.

| Term | Plan, slow_hot | Bench, slow_hot | Bench, typical | Bench figure |
|---|---|---|---|---|
| Matched source amplitude | 7.95 mV | 7.95 mV | 7.95 mV | fixture |
| Junction gain G_v | 1.4 to 1.7 | 1.64 at the base | 1.81 at the base | beat.gv |
| Beat current of the pair | 8.6 to 12.6 uA | 9.8 uA | 18.2 uA | pairlaw.pair_beat_ua |
| TIA transimpedance Z_T | 330 ohm | 293 ohm | 340 ohm | beat.tia_beat_mv over the beat current |
| Buffer gain into the load | 0.72 | 0.70 | 0.74 | beat.buffer_gain |
| Conversion gain | -11.8 to -8.5 dB | -12.00 dB | -4.84 dB | beat.cg_db |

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

`make` runs the main job, the beat bench at typical, and prints the recovered beat, the IF power and the conversion gain. `make check` runs the project's tests and then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make pairlaw` runs the squaring pair alone against square law at every corner.

The project needs these tools on the PATH:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS means signed off (SIGNOFF OPEN means every failure is on signoff/pending) |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | device models |
| Python 3 with numpy and pytest | measurement scripts and their tests (requirements.txt) |

The last CI run of `.ci/run` on a clean clone took WALLTIME of wall time on 8 cores.

## 5 Layout

The core layout is not drawn yet, so the datasheet has no layout area.
