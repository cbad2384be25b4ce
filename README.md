# verity-beat

verity-beat is a 60 GHz self-heterodyne square-law down-converter for a short-reach link on IHP SG13G2. The transmitter sends its carrier beside the data tone, and the IP squares the pair on a balanced npn13G2 pair, so the 500 MHz beat appears at the IF with no receiver oscillator and the transmitter's phase noise and frequency offset cancel. The pair's fundamental cancels at its shared collector, and a quarter-size replica pair with a quarter-scaled TIA half sets the differential IF reference. A resistor R_t in the pair's common emitter carries only its IF current, so the pair, not the TIA, sets the top of the input range. A diode mirror biases both pairs from a bench reference current, a resistive shunt-feedback TIA turns the beat current into voltage, and emitter followers drive the 100 ohm differential load. The 60 GHz match is a lumped LC network outside the core.

```
 pad_p/pad_n        rf_p/rf_n              x_sq / x_ref          tia_p/tia_n        out_p/out_n
 100 ohm  --> match ------> sqpair --------> tia -----------------> buffer ---------> 100 ohm diff
 source      (L Q=15,       Q1,Q2 8+8 units  main: Q5, Rc, Rf, Cf   Q7,Q8 12 units   + 50 fF/side
              MIM C)        R_t 24 ohm       replica: quarter copy  R_E to gnd
                            Q3,Q4 2+2 units,
                            4 R_t
                               ^ vbias
                               +---- bias (Iref 150 uA, Qr 4 units, 4 R_t, C_B 2 pF)
             |<------------------- core (drawn) ------------------------>|
```

## 1 Results

The table below gives every row with its limit and its worst value over the corners it names. The figures come from `signoff run signoff/verity_beat.toml` of commit 7f5149f (SIGNOFF PASS) with the core simulated from its extracted layout (capacitance only) and the match and buffer from their schematics, as the specification places them outside the drawn core. The resistance of the core's rf feed, which that extraction leaves out, is computed from the layout and carried in the top level (doc/design_notes.rst, note 11). signoff labels such rows "on the schematic" because match and buffer have no layout, but every bench's netlist holds the extracted core. The values agree with that run's `spec/values.csv`, and core_if_bandwidth comes from `signoff run signoff/core.toml`.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| function_typical, beat line | 450 to 550 MHz | 500 MHz | typical | extracted core | met |
| function, beat line | 450 to 550 MHz | 500 MHz | all four | extracted core | met |
| conversion_gain at -35 dBm per tone | at least -17 dB | -16.04 dB | slow_hot | extracted core | met |
| slope, -45 to -35 dBm | 1.8 to 2.2 dB/dB | 1.999 dB/dB | typical | extracted core | met |
| p1db | at least -28 dBm | -23.54 dBm | slow_cold | extracted core | met |
| if_headroom | at least 0 dB | 5.81 dB | slow_cold | extracted core | met |
| if_bandwidth | at least 2 GHz | 3.60 GHz | slow_cold | extracted core | met |
| s11, 58 to 64 GHz | at most -6 dB | -7.50 dB | fast_hot | extracted core | met |
| mismatch_yield, 200 samples | at least 0.99 | 1.0 | slow_cold | extracted core | met |
| power | at most 24 mW | 19.82 mW | typical | extracted core | met |
| stability, phase margin | at least 45 deg | 107.6 deg | fast_hot | extracted core | met |
| startup | 1 | 1 | all four | extracted core | met |
| model_agreement | at most 1 dB | 0.122 dB | fast_hot | model against extracted core | met |
| tia_crest_current (project row) | at least 0.5 | 0.542 | slow_hot | extracted core | met |
| rppd_noise, rsil_noise (project rows) | 0.9 to 1.1 | 1.000006 | slow_cold | kit resistor units | met |
| core_if_bandwidth (signoff/core.toml) | at least 2 GHz | 3.48 GHz | slow_cold | extracted core | met |

The full datasheet, with every figure's range over the corners, the overdrive curves, noise, the model and the layout, is doc/datasheet.rst. The project row tia_crest_current holds the plan's rule that Q5 keeps half its idle current at the input P1dB. It took four values of R_t to meet it on the extracted core (doc/design_notes.rst, note 6). Over 200 mismatch samples at slow_cold the untrimmed output offset has a sigma of 6.4 mV (15.6 mV at most), and the least squaring VCE is 0.84 V. The crossing corners are recorded in doc/crossings.rst. signoff/pending lists every open item.

## 2 Gain budget

The planned budget at slow_hot (85 C, wcs HBT, bcs resistors), -35 dBm per tone, is set beside the bench figures below. Beat figures come from the beat bench of the signoff run above, the pair's beat current from `signoff sim signoff/verity_beat.toml pairlaw --corner typical,slow_hot`, and Z_T is the TIA's beat over the pair's. All are figures with the core extracted.

| Term | Plan, slow_hot | Bench, slow_hot | Bench, typical | Bench figure |
|---|---|---|---|---|
| Matched source amplitude | 7.95 mV | 7.95 mV | 7.95 mV | fixture |
| Junction gain G_v | 1.4 to 1.7 | 1.57 at the base | 1.71 at the base | beat.gv |
| Beat current of the pair, with R_t | 8.6 to 12.6 uA | 6.3 uA | 10.7 uA | pairlaw.pair_beat_ua |
| TIA transimpedance Z_T | 330 ohm | 289 ohm | 333 ohm | beat.tia_beat_mv over the beat current |
| Buffer gain into the load | 0.72 | 0.70 | 0.74 | beat.buffer_gain |
| Conversion gain | -11.8 to -8.5 dB | -16.04 dB | -9.62 dB | beat.cg_db |

The plan had no R_t. At 24 ohm it degenerates the pair's beat current, which is why the pair gives less than the plan at slow_hot, and it is the price of the input range (doc/design_notes.rst, notes 3 and 6). The drawn core costs 2.65 dB at slow_hot against the same circuit on the schematic with its own centred match (-13.39 dB), mostly through the rf feed's capacitance and resistance (note 13).

## 3 Pins

The top level `verity_beat` has the pins below. Inside, the core brings x_sq, x_ref, e_sq and e_ref out as test pins and closes the TIA loops at the top level (tia_p to fb_p, tia_n to fb_n).

| Pin | Direction | Function |
|---|---|---|
| pad_p, pad_n | input | 60 GHz input, 100 ohm differential, AC coupled by the match |
| iref | input | reference current, 150 uA from vcc |
| out_p, out_n | output | IF output into 100 ohm differential, idle near 0.26 V |
| vcc | supply | 1.425 to 1.575 V |
| gnd | supply | ground and substrate |

## 4 Use

The two commands below set up a fresh clone and run the main job or the tests and sign-off that CI runs. tools/setup.sh installs make and the Python packages of requirements.txt, as .ci/run does, and stops with the name of any tool or kit in the table below that is missing. It calls apt-get through sudo unless it runs as root.

```
tools/setup.sh && make
tools/setup.sh && make check
```

`make` draws the core and runs the main job, the beat bench at typical with the core extracted, and prints the recovered beat, the IF power and the conversion gain. `make check` runs the project's tests, with the real-number model's tests in Icarus Verilog and Verilator, and then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make test` runs the tests alone and `make test-model` the model's tests alone. `make pairlaw` runs the squaring pair alone against square law at every corner. `make layout` draws the core and `make layout-png` draws its picture. Every target that simulates the core draws it first. `make crossings` runs each block's shortest bench at the four crossing corners (doc/crossings.rst); it is not part of CI. CI (.ci/run) calls tools/setup.sh, runs `make` and then `make check`.

The datasheet's records are made outside CI. `make sweep` and `make ifresponse` read the last `signoff run` in build/signoff/verity_beat, so that run must exist, and run the model beside its transistor figures. `make s11curve` runs the s11 bench at the four corners. `make leak` runs the beat bench over 32 mismatch samples at typical, writes each sample's LO leak to doc/lo_leak.csv and prints their median, worst, best and count. Each writes its CSV under doc/. `make plots` draws the datasheet's PNGs from those CSVs with tools/plots.py.

The project needs these tools on the PATH:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS means signed off (SIGNOFF OPEN means every failure is on signoff/pending) |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | device models, the npn13G2 cell and the PCells of the layout |
| KLayout, Magic and netgen | called by signoff for DRC, LVS and extraction |
| Icarus Verilog and Verilator | the real-number model, its tests and the model bench |
| Python 3 with numpy, pytest, klayout and matplotlib | measurement scripts, the layout script, the plots and their tests (requirements.txt) |

The last CI run of `.ci/run` on a clean clone (commit 41208e8) spent 619 s in `make check` on 8 cores, inside the 30-minute aim.

## 5 Layout

layout/core.py draws the core from the kit's fixed npn13G2 cell and its rppd, rsil and cmim PCells, and writes build/layout/core.gds. The pair (A, B), the replica (R) and Qr (D) form one 4 by 6 common-centroid array with a row of shorted dummies above and below, and Q5 and Q6 a 2 by 5 array with a dummy at each end. R_t is tapped at the array centre, and R_t, C_B and Qr's R_t return to one local ground bar on the C_B plate, strapped to the main ground apart from Q5's emitters. The script prints the squares of the three emitter buses and of the R_t returns (e_sq 6.16, e_ref and e_r 24.69), and tests/test_layout.py holds the e_sq bus at a quarter of the others.

![core layout](doc/core_layout.png)

Each rf input reaches its eight bases on 1.64 um TopMetal1 spines, one per input in each gap between pair columns, with via arrays down to every base. layout/core.py computes the feed's effective series resistance from the geometry and the kit's sheet and via resistances, 0.700 ohm for rf_p and 0.745 ohm for rf_n, and cells/verity_beat.sp carries it between the match and the core, because the extraction is capacitance only. The match outside the core is centred on the extracted input behind that resistance (doc/design_notes.rst, notes 9, 11 and 12).

The figures of the drawn core are given in the table below (`signoff run signoff/core.toml`, extracted layout, SIGNOFF PASS with DRC clean and LVS matched).

| Figure | Value |
|---|---|
| outline | 129.2 by 105.0 um |
| area (core.area_um2) | 13,557 um2 |
| wiring capacitance (core.wiring_fF) | 307 fF |
| core IF bandwidth, worst | 3.48 GHz at slow_cold |

The wiring on each rf input is given in the table below. The resistance is computed from the drawn geometry by `make layout`, and the capacitance is read from the extracted layout of `signoff extract signoff/core.toml core`.

| Figure | rf_p | rf_n |
|---|---|---|
| effective series resistance | 0.700 ohm | 0.745 ohm |
| capacitance, total | 39.6 fF | 39.6 fF |
| to gnd | 18.2 fF | 18.3 fF |
| to e_sq | 10.5 fF | 10.5 fF |
| to the other input | 7.4 fF | 7.4 fF |
| to x_sq | 1.27 fF | 1.25 fF |

Without mismatch, the LO leaks to the output at -62.6 dBc at typical and -60.1 dBc at slow_hot (lo_leak_dbc of the beat bench in the signoff run of section 1, extracted core). The fundamental cancels at x_sq only as well as Q1 and Q2 match, so mismatch sets the leak of a real part. `make leak` runs the beat bench at typical over 32 mismatch samples of the extracted core and writes each sample's leak to doc/lo_leak.csv. With mismatch the leak has a median of -43.0 dBc and spreads from -60.7 to -31.6 dBc over the 32 samples. These are placeholder figures from `make leak` at commit 00e1d87 on the layout before its redraw, and the record is to be made again from the final layout. Three faults are planted and must be caught: the replica's bases drawn onto the rf_n track (tests/faults/replica_base_on_rf_n.patch, caught by LVS), one emitter resistor of the out_p follower returned to vcc (tests/faults/buffer_re_to_vcc.patch, caught by the conversion_gain row), and the match's series MIMs sized for the differential 19 fF (tests/faults/match_series_cap_differential.patch, caught by the s11 row, with the model bench's k_sq falling from 10.45 to 7.06 1/V at typical).
