# verity-beat

verity-beat is a 60 GHz self-heterodyne square-law down-converter for a short-reach link on IHP SG13G2. The transmitter sends its carrier beside the data tone, and the IP squares the pair on a balanced npn13G2 pair, so the 500 MHz beat appears at the IF with no receiver oscillator and the transmitter's phase noise and frequency offset cancel. The pair's fundamental cancels at its shared collector, and a quarter-size replica pair with a quarter-scaled TIA half sets the differential IF reference. A resistor R_t in the pair's common emitter carries only its IF current, so the pair, not the TIA, sets the top of the input range. A diode mirror biases both pairs from a bench reference current, a resistive shunt-feedback TIA turns the beat current into voltage, and emitter followers drive the 100 ohm differential load. A PMOS mirror of the reference current feeds a quarter of the pair's idle current into the TIA input (and a quarter of that into the replica's), so Rf carries less DC and can be larger at the same output level. The 60 GHz match is a lumped LC network outside the core. A thick-oxide PMOS header and NMOS foot switches in the followers turn the IP off when pd is high. A three-stage cascode LNA and a lumped lattice balun ahead of the pads make the whole receiver (section 6).

```
 pad_p/pad_n        rf_p/rf_n              x_sq / x_ref          tia_p/tia_n        out_p/out_n
 100 ohm  --> match ------> sqpair --------> tia -----------------> buffer ---------> 100 ohm diff
 source      (L Q=15,       Q1,Q2 8+8 units  main: Q5, Rc, Rf, Cf   Q7,Q8 12 units   + 50 fF/side
              MIM C)        R_t 24 ohm       replica: quarter copy  R_E to gnd
                            R_B 600 ohm         ^
                            Q3,Q4 2+2 units,    | 150 uA into x_sq, 37.5 uA into x_ref
                            4 R_t               feed (Qf 4 units, thick-oxide PMOS mirror)
                               ^ vbias          |
                               +---- bias (Iref 150 uA, Qr 4 units, 4 R_t, C_B 2 pF)
             |<------------------- core (drawn) ------------------------>|
```

## 1 Results

The table below gives every row with its limit and its worst value over the corners it names. The figures come from `signoff run signoff/verity_beat.toml` and `signoff run signoff/core.toml` of commit 8a6db88 (both SIGNOFF PASS), called run B, with the core simulated from its extracted layout (capacitance only) and the match and buffer from their schematics, as the specification places them outside the drawn core. The resistance of the core's rf feed, which that extraction leaves out, is computed from the layout and carried in the top level (doc/design_notes.rst, note 11). signoff labels such rows "on the schematic" because match and buffer have no layout, but every bench's netlist holds the extracted core. The values agree with that run's `spec/values.csv`. Later commits add the power-down switches to the converter, and their effect on these rows is given at the end of this section.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| function_typical, beat line | 450 to 550 MHz | 500 MHz | typical | extracted core | met |
| function, beat line | 450 to 550 MHz | 500 MHz | all four | extracted core | met |
| conversion_gain at -35 dBm per tone | at least -17 dB | -13.60 dB | slow_hot | extracted core | met |
| slope, -45 to -35 dBm | 1.8 to 2.2 dB/dB | 1.976 dB/dB | typical | extracted core | met |
| p1db | at least -28 dBm | -23.74 dBm | slow_cold | extracted core | met |
| if_headroom | at least 0 dB | 5.53 dB | slow_cold | extracted core | met |
| if_bandwidth | at least 2 GHz | 3.32 GHz | slow_cold | extracted core | met |
| s11, 58 to 64 GHz | at most -6 dB | -9.17 dB | fast_hot | extracted core | met |
| mismatch_yield, 200 samples | at least 0.99 | 1.0 | slow_cold | extracted core | met |
| power | at most 24 mW | 22.30 mW | typical | extracted core | met |
| stability, phase margin | at least 45 deg | 106.8 deg | fast_hot | extracted core | met |
| startup | 1 | 1 | all four | extracted core | met |
| model_agreement | at most 1 dB | 0.163 dB | fast_hot | model against extracted core | met |
| core_if_bandwidth (signoff/core.toml) | at least 2 GHz | 3.21 GHz | slow_cold | extracted core | met |

The project's own rows are given in the next table, from the same run. The margin rows are goals beyond the specification, about 3 dB inside its limits at the worst corner. The locked limits do not change. conversion_gain_aim is a stretch row, printed and gating nothing.

| Project row | Bound | Worst | Corner | Status |
|---|---|---|---|---|
| conversion_gain_margin | at least -14 dB | -13.60 dB | slow_hot | met |
| conversion_gain_aim (stretch) | at least -13 dB | -13.60 dB | slow_hot | missed |
| s11_margin | at most -9 dB | -9.17 dB | fast_hot | met |
| p1db_margin | at least -25 dBm | -23.74 dBm | slow_cold | met |
| if_headroom_margin | at least 3 dB | 5.53 dB | slow_cold | met |
| if_bandwidth_margin | at least 3 GHz | 3.32 GHz | slow_cold | met |
| core_if_bandwidth_margin (signoff/core.toml) | at least 3 GHz | 3.21 GHz | slow_cold | met |
| offset_sigma, 200 samples | at most 10 mV | 7.74 mV | slow_cold | met |
| idle_offset, no mismatch | -10 to 10 mV | 1.89 mV | slow_cold | met |
| tia_crest_current | at least 0.5 | 0.501 | slow_hot | met |
| rppd_noise, rsil_noise | 0.9 to 1.1 | 1.000004 | slow_cold | met |

The margins gained over the earlier signed-off core (run A, commit 7f5149f) are set out in the table below. Both runs have the core extracted. Two levers moved them. The pair sits alone in a compact array with the rf inputs entering from opposite sides, which cut each input's wiring from 39.6 to 26.4 fF (section 5), and the DC feed lets Rf grow from 400 to 500 ohm. R_B fell from 800 to 600 ohm a side and the match was re-chosen for the least worst S11 over the corners (doc/design_notes.rst, notes 16 to 19).

| Row at its worst corner | Limit | Run A | Run B | Margin in run B |
|---|---|---|---|---|
| conversion_gain | -17 dB | -16.04 dB | -13.60 dB | 3.40 dB |
| s11 | -6 dB | -7.50 dB | -9.17 dB | 3.17 dB |
| p1db | -28 dBm | -23.54 dBm | -23.74 dBm | 4.26 dB |
| if_headroom | 0 dB | 5.81 dB | 5.53 dB | 5.53 dB |
| if_bandwidth | 2 GHz | 3.60 GHz | 3.32 GHz | 1.66 times |
| core_if_bandwidth | 2 GHz | 3.48 GHz | 3.21 GHz | 1.61 times |
| power | 24 mW | 19.82 mW | 22.30 mW | 1.70 mW |
| offset sigma, 200 samples | 10 mV (goal) | 6.40 mV | 7.74 mV | 7.8 sigma to 60 mV |
| tia_crest_current | 0.5 | 0.542 | 0.501 | 0.001 |

Q5's current at the crest is now the tightest figure. Rf stopped at 1.25 times, with Rc lowered from 82 to 75 ohm, so that Q5 keeps half its idle current at P1dB (note 18). The full datasheet, with every figure's range over the corners, the overdrive curves, noise, the model and the layout, is doc/datasheet.rst. Over 200 mismatch samples at slow_cold the untrimmed output offset has a sigma of 7.74 mV (22.6 mV at most), and the least squaring VCE is 0.85 V. The crossing corners are recorded in doc/crossings.rst. signoff/pending lists every open item.

With the power-down switches in place (a 40 mm thick-oxide PMOS header between vcc and the core's vcc port, and 2 mm NMOS foot switches under each follower's R_E), the converter's rows move as the table below gives. The figures come from `make check` of commit 09f265b, called run C, with both configurations at SIGNOFF PASS and the core extracted. Every locked row still holds. The header drops 2.5 mV at slow_hot, and smaller headers missed tia_crest_current (0.4983 with 13 mm and 0.4996 with 26 mm, p1db bench at slow_hot on copies of the tree with the header resized, core extracted, doc/design_notes.rst, note 27).

| Row at its worst corner | Run B | Run C, with the switches |
|---|---|---|
| conversion_gain, slow_hot | -13.60 dB | -13.63 dB |
| p1db, slow_cold | -23.74 dBm | -23.74 dBm |
| if_headroom, slow_cold | 5.53 dB | 5.51 dB |
| if_bandwidth, slow_cold | 3.32 GHz | 3.31 GHz |
| core_if_bandwidth, slow_cold | 3.21 GHz | 3.21 GHz |
| s11, fast_hot | -9.17 dB | -9.17 dB |
| power, typical | 22.30 mW | 22.04 mW |
| stability, fast_hot | 106.8 deg | 106.8 deg |
| model_agreement, fast_hot | 0.163 dB | 0.162 dB |
| offset sigma, slow_cold, 200 samples | 7.74 mV | 7.42 mV |
| tia_crest_current, slow_hot | 0.501 | 0.5001 |

## 2 Gain budget

The planned budget at slow_hot (85 C, wcs HBT, bcs resistors), -35 dBm per tone, is set beside the bench figures below. Beat figures come from the beat bench of run B, the pair's beat current from `signoff sim signoff/verity_beat.toml pairlaw --corner typical,slow_hot` at the same commit, and Z_T is the TIA's beat over the pair's. All are figures with the core extracted.

| Term | Plan, slow_hot | Bench, slow_hot | Bench, typical | Bench figure |
|---|---|---|---|---|
| Matched source amplitude | 7.95 mV | 7.95 mV | 7.95 mV | fixture |
| Junction gain G_v | 1.4 to 1.7 | 1.61 at the base | 1.76 at the base | beat.gv |
| Beat current of the pair, with R_t | 8.6 to 12.6 uA | 6.64 uA | 11.28 uA | pairlaw.pair_beat_ua |
| TIA transimpedance Z_T | 330 ohm | 358 ohm | 419 ohm | beat.tia_beat_mv over the beat current |
| Buffer gain into the load | 0.72 | 0.70 | 0.74 | beat.buffer_gain |
| Conversion gain | -11.8 to -8.5 dB | -13.60 dB | -7.16 dB | beat.cg_db |

The plan had no R_t. At 24 ohm it degenerates the pair's beat current, which is why the pair gives less than the plan at slow_hot, and it is the price of the input range (doc/design_notes.rst, notes 3 and 6). The DC feed raised Z_T above the plan's. The drawn core costs 1.56 dB at slow_hot against the same circuit on the schematic (-12.04 dB, and -5.34 dB at typical), where run A's core cost 2.65 dB. That comparison ran `signoff sim signoff/verity_beat.toml beat s11 --schematic --corner slow_hot,typical` on a copy of commit 8a6db88 with no rf feed resistance and the match re-chosen the same way for the schematic's own input (209 pH with 5.34 ohm and 38.25 fF a side, worst S11 -9.94 dB at slow_hot), so each side has its own best match.

## 3 Pins

The top level `verity_beat` has the pins below. Inside, the core brings x_sq, x_ref, e_sq and e_ref out as test pins and closes the TIA loops at the top level (tia_p to fb_p, tia_n to fb_n).

| Pin | Direction | Function |
|---|---|---|
| pad_p, pad_n | input | 60 GHz input, 100 ohm differential, AC coupled by the match |
| iref | input | reference current, 150 uA from vcc |
| pd | input | power-down, CMOS level from gnd to vcc, high for off |
| out_p, out_n | output | IF output, DC coupled near 0.26 V, into a floating 100 ohm differential load |
| vcc | supply | 1.425 to 1.575 V |
| gnd | supply | ground and substrate |

The outputs idle at 255 mV into the floating load with 50 fF a side (power bench at typical, `signoff sim signoff/verity_beat.toml power --corner typical` on commit 917e35e, core extracted, match, pdctl and buffer as schematics).

## 4 Use

The two commands below set up a fresh clone and run the main job or the tests and sign-off that CI runs. tools/setup.sh installs make and the Python packages of requirements.txt, as .ci/run does, and stops with the name of any tool or kit in the table below that is missing. It calls apt-get through sudo unless it runs as root.

```
tools/setup.sh && make
tools/setup.sh && make check
```

`make` draws the core and runs the main job, the beat bench at typical with the core extracted, and prints the recovered beat, the IF power and the conversion gain. `make check` runs the project's tests, with the real-number model's tests in Icarus Verilog and Verilator, and then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make test` runs the tests alone and `make test-model` the model's tests alone. `make pairlaw` runs the squaring pair alone against square law at every corner. `make layout` draws the core and `make layout-png` draws its picture. Every target that simulates the core draws it first. `make crossings` runs each block's shortest bench and the receiver's lna and rx benches at the four crossing corners (doc/crossings.rst); it is not part of CI. CI (.ci/run) calls tools/setup.sh, runs `make` and then `make check`.

The datasheet's records are made outside CI. `make sweep` and `make ifresponse` read the last `signoff run` in build/signoff/verity_beat, so that run must exist, and run the model beside its transistor figures. `make s11curve` runs the s11 bench at the four corners. `make rxcurve` writes the receiver's S11, the LNA's gain against frequency and its gain against vgc from the lna bench of the last `signoff run`. `make safeinput` runs the receiver at fast_hot and writes the largest input per tone that keeps every LNA VCE within 1.5 V at each vgc. It runs 37 two-tone transients of the whole receiver and took 33 minutes at commit dfdbfb9, so it stays out of CI. `make range` runs the rx bench at vgc = 0 at the four corners, for the SNR edge of the input range at least gain. `make leak` runs the beat bench over 32 mismatch samples at typical, writes each sample's LO leak to doc/lo_leak.csv and prints their median, worst, best and count. Each writes its CSV under doc/. `make plots` draws the datasheet's PNGs from those CSVs with tools/plots.py.

The project needs these tools on the PATH:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS means signed off (SIGNOFF OPEN means every failure is on signoff/pending) |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | device models, the npn13G2 cell and the PCells of the layout |
| KLayout, Magic and netgen | called by signoff for DRC, LVS and extraction |
| Icarus Verilog and Verilator | the real-number model, its tests and the model bench |
| Python 3 with numpy, pytest, klayout and matplotlib | measurement scripts, the layout script, the plots and their tests (requirements.txt) |

The last CI run of `.ci/run` on a clean clone (commit 600db33) spent 1306 s in `make check` on 8 cores, inside the 30-minute aim, with both configurations at SIGNOFF PASS and every row figure equal to run D's. Run D (commit c5c2448, with the gain-control benches) spent 1363 s. Its longest benches took 300 s (slope, at typical only), 213 to 289 s a corner (p1db), 214 to 257 s (mingain) and at most 206 s (model), read from the times of the files in each run folder. The p1db and model benches had taken 548 to 660 s and 390 to 539 s a corner in the clean-clone run of commit e2ae0cf, and were shortened without moving a row's figure (commit b7178b5, doc/design_notes.rst, note 33). Earlier clean-clone runs spent 1183 s (commit b6627b0, with the receiver's benches) and, before the receiver, 836 s (commit 72a0f52). The wall time counts `make check` alone, not the set-up or the main job before it.

## 5 Layout

layout/core.py draws the core from the kit's fixed npn13G2 cell and its rppd, rsil, cmim and thick-oxide PMOS PCells, and writes build/layout/core.gds. The pair (A, B) forms a 4 by 4 common-centroid array, and the replica (R) and Qr (D) a 2 by 4 common-centroid block beside it in the same rows, each with a row of shorted dummies above and below. Q5 and Q6 form a 2 by 5 array with a dummy at each end. R_t is tapped at the array centre, and R_t, C_B, Qr's R_t and the feed's ground return to one local ground bar on the C_B plate, strapped to the main ground apart from Q5's emitters. The script prints the squares of the three emitter buses (e_sq 14.78, e_ref and e_r 57.04), of the R_t returns and the computed resistance of each via array that joins an R_t string, and tests/test_layout.py holds the e_sq bus at a quarter of the others and every join under 1 % of its string at an equal share.

layout/kit.py holds the kit loading and drawing primitives that the core and the feed block share. The feed block (layout/feed.py) sits above the pair array beside the x_sq and x_ref trunks: one common-centroid row of nine PMOS units (main, diode and replica units sharing one centroid) under a thick-oxide marker, their rppd source resistors and the gate filter MIM above, and Qf's four npn13G2 units below.

![core layout](doc/core_layout.png)

rf_p enters the array from below and rf_n from above, each on TopMetal1 bars and spines in its own gaps between the pair columns, with via stacks down to every base, so neither input crosses the other. layout/rf_feed.py computes each feed's effective series resistance from the drawn geometry and the kit's sheet and via resistances, and cells/verity_beat.sp carries it between the match and the core, because the extraction is capacitance only. The match outside the core is chosen on the extracted input behind that resistance (doc/design_notes.rst, notes 11, 16 and 17).

The figures of the drawn core are given in the table below (`signoff run signoff/core.toml` of run B, extracted layout, SIGNOFF PASS with DRC clean and LVS matched).

| Figure | Value |
|---|---|
| outline | 126.15 by 111.90 um |
| area (core.area_um2) | 14,116 um2 |
| wiring capacitance (core.wiring_fF) | 382 fF |
| core IF bandwidth, worst | 3.21 GHz at slow_cold |

The wiring on each rf input is given in the table below, for the array of run A and the compact array of run B. The resistance is computed from the drawn geometry by `make layout`, and the capacitance is read from the extracted layout by `make rf-feed`.

| Figure | rf_p, run A | rf_n, run A | rf_p, run B | rf_n, run B |
|---|---|---|---|---|
| effective series resistance | 0.700 ohm | 0.745 ohm | 0.574 ohm | 0.584 ohm |
| capacitance, total | 39.6 fF | 39.6 fF | 26.4 fF | 26.4 fF |
| to gnd | 18.2 fF | 18.3 fF | 17.0 fF | 17.1 fF |
| to e_sq | 10.5 fF | 10.5 fF | 4.34 fF | 4.31 fF |
| to the other input | 7.4 fF | 7.4 fF | 3.11 fF | 3.11 fF |
| to x_sq | 1.27 fF | 1.25 fF | 0.93 fF | 0.91 fF |

Without mismatch, the LO leaks to the output at -86.1 dBc at typical and -78.6 dBc at slow_hot (lo_leak_dbc of the beat bench in run B, extracted core), where run A gave -62.6 and -60.1 dBc. These figures say only how evenly the two inputs are drawn. The fundamental cancels at x_sq only as well as Q1 and Q2 match, so mismatch sets the leak of a real part. `make leak` runs the beat bench at typical over 32 mismatch samples of the extracted core and writes each sample's leak to doc/lo_leak.csv. With mismatch the leak has a median of -42.7 dBc and spreads from -66.6 to -32.3 dBc over the 32 samples (`make leak` at commit 8a6db88), much as on run A's core (-43.0 dBc median), because mismatch, not the drawing, sets it.

Six faults are planted and must be caught, as listed in the table below.

| Patch in tests/faults/ | Slip | Caught by |
|---|---|---|
| replica_base_on_rf_n.patch | the replica's bases drawn onto the rf_n track | LVS of the core |
| buffer_re_to_vcc.patch | one emitter resistor of the out_p follower returned to vcc | idle_offset row |
| match_series_cap_differential.patch | the match's series MIMs sized for the differential 21.9 fF | s11 row |
| replica_feed_at_main_size.patch | the replica's feed drawn and netlisted with the main feed's four units | idle_offset row |
| lna_cascode_switch_on_gnd.patch | the gate of the LNA's cascode-bias switch tied to gnd in place of pd | pd_current row |
| lna_dump_collector_on_load.patch | the collectors of the LNA's stage 2 dump units drawn to the stage's load in place of vcc | lna_gain_range row |

The buffer fault was first aimed at the conversion_gain row, whose beat bench reruns for about 4 minutes at every corner. It moves the idle output offset by 246 to 308 mV over the corners (power bench on a patched copy of commit 09f265b), so the idle_offset row now catches it in seconds.

With the third fault the model bench's k_sq falls from 13.83 to 11.13 1/V at typical and the conversion gain at slow_hot to -14.83 dB (model and beat benches on a patched copy of commit 8a6db88, extracted core). The fourth fault puts 150 uA in place of 37.5 uA into x_ref and moves the idle output offset from 1.1 to 124.0 mV at typical (power bench on a patched copy of commit 8a6db88, extracted core), and it passes DRC and LVS. The sixth fault leaves stage 2's steered current on its load, and the LNA's gain range falls to 15.76 dB at typical (lna bench on a patched copy of commit b78abeb). The lna bench is the shortest that reads the range, about 30 s a corner.

## 6 Receiver

The receiver puts a low-noise amplifier and a balun ahead of the converter's pads, so a single-ended 50 ohm antenna feed reaches the converter with 24 to 37 dB of net gain over the corners at full gain. A square-law converter's output SNR falls 2 dB for each dB less input, so the LNA's gain lifts the beat above the converter's own noise, and a gain control in the LNA keeps strong inputs inside the converter's square law. The LNA (cells/lna.sp) has three cascode npn13G2 stages of 6, 8 and 14 unit pairs at about 0.26 mA a unit, the flat bottom of NFmin against current (1.88 dB at 0.30 mA a unit at typical, lna_density bench of one schematic unit, `signoff sim` at commit bfcac6f). Stage 1 is matched to 50 ohm by a 40 pH emitter and a 119 pH base inductor, the stages are joined by series MIMs and shunt inductors, and each load is a tuned inductor with a parallel resistor. The loads are stagger-tuned so that the band is flat (doc/design_notes.rst, notes 36 and 41). Stage 3's tank is fed through 30 ohm and clamped by four diode-connected units, so its upper devices stay below 1.5 V of VCE under drive (note 37). The cascode bases hold every lower device near 0.5 V and every upper one near 1.0 V of VCE at idle. A diode mirror biases all three stages from iref_lna, which must be proportional to absolute temperature (150 uA at 27 C), so that gm holds over temperature (note 29). The balun (cells/balun.sp) is a lumped lattice of two inductors and two MIMs with a common-mode trap at the pads, so it keeps its balance into the converter's high common-mode input (note 44). Every inductor is an ideal L with a series R for Q = 15 at 61 GHz, with a size that the kit's inductor2 PCell can draw named beside it. cells/verity_beat_rx.sp joins LNA, balun and the converter, unchanged behind its pads.

```
 rf_in          lna_out            pad_p/pad_n
 50 ohm --> lna ------> balun -------------> verity_beat --------------------> out_p/out_n
 single     3 cascode    lattice, 50 ohm      match, core (drawn), buffer       100 ohm diff
 ended      stages       to 100 ohm diff,     pdctl header, foot switches
             ^ stages 1, 2 steered by vgc     common-mode trap   ^ iref, pd
             ^ iref_lna (PTAT), pd
```

The receiver's top level `verity_beat_rx` has the pins below.

| Pin | Direction | Function |
|---|---|---|
| rf_in | input | 60 GHz input, 50 ohm single-ended, AC coupled |
| iref | input | converter reference current, 150 uA from vcc |
| iref_lna | input | LNA reference current from vcc, 150 uA at 27 C, proportional to absolute temperature |
| vgc | input | gain control, analog from gnd (least gain) to vcc (full gain) |
| pd | input | power-down, CMOS level from gnd to vcc, high for off |
| out_p, out_n | output | IF output, DC coupled near 0.26 V, into a floating 100 ohm differential load |
| vcc | supply | 1.425 to 1.575 V |
| gnd | supply | ground and substrate |

out_p and out_n are the converter's own outputs, at the idle level of section 3.

The receiver has two modes. With pd low it runs with its gain set by vgc. Stages 1 and 2 of the LNA each steer their current between the load cascodes and a group of dump units into vcc and one floor unit into the load, so at vgc = 0 the floor units' shares (1 of 6 and 1 of 14) set the least gain at every corner (note 39). Stage 1 steers first as vgc falls, and stage 2 below it (note 40). At vgc = 0 about 13 uA flows from vcc out of the vgc pin, from the 0.020 mW rise of the LNA's supply power at typical (lna bench of run D), and with pd high the pin draws at most 0.1 nA at every corner (pd bench of run D, vgc at vcc and at gnd). With pd high the header opens the core's supply, the foot switches open the followers, a PMOS switch in the LNA cuts its cascode bias and the gain-control divider, and the references must stop at their source, so the receiver draws at most 0.87 uA (pd bench of run D, the clean-clone `make check` of commit c5c2448 with both configurations at SIGNOFF PASS, with vgc at vcc and at gnd and with iref and iref_lna from thick-oxide PMOS mirrors that power down, at every corner). 200 ns after pd falls the beat equals that of a copy awake throughout (pdwake bench of run D). Both benches hold the core extracted and the LNA, balun and switches as schematics.

The LNA's gain at 61 GHz against vgc is drawn below at the four corners (lna bench of run D, LNA alone between 50 ohm ports).

![LNA gain against vgc](doc/gain_vgc.png)

The receiver's rows are project rows of signoff/verity_beat.toml, judged at two tones of -55 dBm each into rf_in and vgc = vcc unless the row says otherwise. The table below gives the worst value over the corners each row names, from run D (core extracted, LNA, balun and switches as schematics).

| Row | Bound | Worst | Corner |
|---|---|---|---|
| rx_function, beat line | 450 to 550 MHz | 500 MHz | typical |
| rx_conversion_gain | at least 10 dB | 13.22 dB | slow_hot |
| rx_snr, estimate, 0.1 to 2 GHz | at least 10 dB | 16.13 dB | typical |
| rx_sensitivity, estimate at -58 dBm | at least 10 dB | 13.03 dB | typical |
| rx_power | at most 45 mW | 34.47 mW | typical |
| rx_s11, 58 to 64 GHz, vgc = vcc, vcc/2 and 0 | at most -10 dB | -15.75 dB | fast_hot |
| lna_nf, LNA and balun, 61 GHz | at most 6 dB | 3.95 dB | typical |
| lna_op1db, one tone | at least -6 dBm | -5.33 dBm | slow_hot |
| lna_vce, at the receiver's departure | at most 1.5 V | 0.942 V | fast_hot |
| lna_vce_overdrive, -20 dBm, vgc = 0 and 15 dB under full gain | at most 1.5 V | 1.417 V | fast_hot |
| lna_stability, mu from 1 to 120 GHz, 11 vgc values | above 1 | 1.0475 | slow_cold |
| lna_gain_range, S21 at 61 GHz | at least 32 dB | 38.07 dB | slow_hot |
| vgc_monotonic, least step of vcc/10 | at least 0.01 dB | 0.0364 dB | typical |
| rx_departure_min_gain, vgc = 0 | at least -30 dBm | above -25.5 dBm | every corner |
| lna_compression_min_gain, -30 dBm, vgc = 0 | at most 0.4 dB | 0.067 dB | fast_hot |
| rx_flatness, three tone pairs | at most 3 dB | 2.77 dB | typical |
| rx_flatness_corners (stretch) | at most 3 dB | 7.91 dB | slow_hot |
| pd_current, pd high, vgc at vcc and gnd | at most 10 uA | 0.87 uA | fast_hot |
| pd_wake, beat 200 ns after pd falls | within 1 dB | 0.00 dB | every corner |

rx_flatness_corners is a stretch row, printed and gating nothing. It misses at slow_cold and slow_hot (6.63 and 7.91 dB), where the MIMs of the balun and of the converter's match move with the cap corner against fixed inductors and tilt the beat down across the band (doc/design_notes.rst, notes 36 and 41).

The SNR is an estimate. ngspice has no periodic noise analysis, so the rx bench adds the idle output noise from .noise to the front end's noise at the pads beaten against both tones through the squaring coefficient measured in the same run, and leaves out the converter's noise under drive, noise folded from harmonics and the noise-by-noise term (tools/rxmeas.py). At typical the front end's beaten noise (-32.3 dBm from 0.1 to 2 GHz) exceeds the converter's idle output noise (-48.7 dBm, both from the rx bench of run D), so at full gain the LNA's noise figure, not the converter's noise, sets the SNR. rx_sensitivity scales the -55 dBm estimate to -58 dBm, and the SNR edge is the level where the same scaling reaches 10 dB.

At one setting the receiver works between its SNR edge and its 1 dB departure from square law, and vgc moves that window. At full gain it runs from -60.86 to -56.33 dBm per tone at typical and from -53.93 to -43.47 dBm at slow_hot (rx and lnap1db benches of run D). At vgc = 0 the SNR edge is -28.20 dBm at typical and -17.10 dBm at slow_hot (`make range` at commit edad546), and no run of the mingain bench departs up to its highest level of -25.5 dBm per tone at any corner. Taking gain away raises the departure by the same amount while the LNA stays linear, and the SNR edge by no more, so every window is at least as wide as the full-gain one and the settings in between carry the span from the full-gain SNR edge up past -30 dBm. That is argued from the two ends, and no bench runs the settings in between one by one. At slow_hot the full-gain edge lies 6.1 dB above -60 dBm. The datasheet, section 10.5, gives the range per corner. Driven hard at full gain the LNA's upper devices pass 1.5 V of VCE at fast_hot from -32.1 dBm per tone (`make safeinput` at commit dfdbfb9), so a gain loop must start from vgc = 0 and raise the gain (datasheet, section 10.4). The full datasheet section is doc/datasheet.rst, section 10.
