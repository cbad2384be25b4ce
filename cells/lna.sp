* ----------------------------------------------------------------------------
* lna.sp  three-stage cascode 60 GHz low-noise amplifier
* ----------------------------------------------------------------------------
.subckt lna rf_in lna_out iref_lna vgc pd vcc gnd

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* reference diode, one unit with an emitter resistor
* 150 uA in 160 ohm lifts the stages' VBE by 24 mV, so every unit carries
* about 0.26 mA at typical, on the flat bottom of NFmin against current in
* benches/lna_density.sp (least NFmin 1.88 dB at 0.30 mA, within 0.05 dB from
* 0.22 to 0.35 mA). iref_lna must be proportional to absolute temperature:
* Iref R / VT then holds the ratio, and the stages' gm stays near its 27 C
* value at every temperature.
xqr     iref_lna vref     er       gnd npn13G2 Nx=1
xrre    er       gnd      gnd rsil w=1e-6 l=20.62e-6

* base current compensation
* Every base feed is sized to drop the same voltage as this one (1.5 kohm
* scaled by the stage currents), so the stages' VBE follows the reference's
* whatever the current gain.
xrref   iref_lna vref     gnd rppd w=1e-6 l=86.27e-6
xcref   iref_lna gnd      cap_cmim w=25.56e-6 l=25.56e-6

* cascode bases, cut by pd
* The string sets stage 3's cascode base one VBE plus the drop across xrcb
* above gnd, so its emitter idles near 0.5 V at every temperature and its
* upper device's VCE near 1.0 V. With pd high the PMOS opens and every
* string and divider below it goes dead.
xmsw    sw       pd       vcc      vcc sg13_hv_pmos w=100e-6 l=0.45e-6 ng=10 as=33e-12 ad=30e-12 ps=127e-6 pd=106e-6
xrct    sw       vcas     gnd rppd w=1e-6 l=4.75e-6
xrcb    vcas     vd       gnd rppd w=1e-6 l=13.64e-6
xqd     vd       vd       gnd      gnd npn13G2 Nx=1
xrc3    vcas     vcas3    gnd rppd w=1e-6 l=1.00e-6
xccas3  vcas3    gnd      cap_cmim w=25.56e-6 l=25.56e-6

* ----------------------------------------------------------------------------
* Gain control
* ----------------------------------------------------------------------------

* Stages 1 and 2 split their lower devices' current between the load
* cascodes and a group whose bases move together: dump units into vcc and
* one floor unit into the load. At vgc = 0 the group takes the whole
* current, so each stage passes the floor's share of it (1 of 6 and 1 of
* 14) at every corner and drive level. Each stage has its own pair. Stage 1
* steers as vgc falls from full gain and stage 2 below it, so near 15 dB
* under full gain stage 2's cascodes still sit on a high base.

* pair references, fixed fractions of sw
xrra    sw       vref1    gnd rppd w=1e-6 l=9.34e-6
xrrb    vref1    vref2    gnd rppd w=1e-6 l=8.00e-6
xrrc    vref2    gnd      gnd rppd w=1e-6 l=122.69e-6

* control input
* vctl sits 0.2 of sw less vgc below sw, the pairs' other base. With pd
* high the PMOS opens the divider, so the pin draws no current wherever
* vgc is. With pd low about 15 uA flows out of the pin at vgc = 0.
xrgh    sw       vctl     gnd rppd w=1e-6 l=73.24e-6
* 10 um: 2 to 4 kohm on, a few percent of the divider
xmgp    vctl     pd       vpin     vcc sg13_hv_pmos w=10e-6 l=0.45e-6 ng=1 as=6e-12 ad=6e-12 ps=21.2e-6 pd=21.2e-6
xrgp    vpin     vgc      gnd rppd w=1e-6 l=282.18e-6

* tails, one unit each at the stages' density
xqgt1   tail1    btail    gnd      gnd npn13G2 Nx=1
xqgt2   tail2    btail    gnd      gnd npn13G2 Nx=1
* 4.55 kohm, the stages' base feed for two units
xrgt    iref_lna btail    gnd rppd w=1e-6 l=17.33e-6

* stage 1 pair, balanced near vgc = 1.0 V at typical
* The collector resistors hang from vcc, not sw, so the tails do not drop
* across the switch and the bases of stages 1 and 2 sit about 60 mV higher.
xqgl1   load1    vref1    tail1    gnd npn13G2 Nx=1
xqgd1   dump1    vctl     tail1    gnd npn13G2 Nx=1
xrgl1   vcc      load1    gnd rppd w=1e-6 l=2.75e-6
xrgd1   vcc      dump1    gnd rppd w=1e-6 l=2.75e-6

* stage 2 pair, balanced near vgc = 0.55 V at typical
xqgl2   load2    vref2    tail2    gnd npn13G2 Nx=1
xqgd2   dump2    vctl     tail2    gnd npn13G2 Nx=1
xrgl2   vcc      load2    gnd rppd w=1e-6 l=2.75e-6
xrgd2   vcc      dump2    gnd rppd w=1e-6 l=2.75e-6

* steered cascode bases
xrc1    load1    vcas1    gnd rppd w=1e-6 l=1.00e-6
xrc2    load2    vcas2    gnd rppd w=1e-6 l=1.00e-6
xccas1  vcas1    gnd      cap_cmim w=25.56e-6 l=25.56e-6
xccas2  vcas2    gnd      cap_cmim w=25.56e-6 l=25.56e-6
xrd1    dump1    vdump1   gnd rppd w=1e-6 l=1.00e-6
xrd2    dump2    vdump2   gnd rppd w=1e-6 l=1.00e-6
xcdump1 vdump1   gnd      cap_cmim w=25.56e-6 l=25.56e-6
xcdump2 vdump2   gnd      cap_cmim w=25.56e-6 l=25.56e-6

* ----------------------------------------------------------------------------
* Stage 1, 6 + 6 units and a group of 5 dump and 1 floor unit, 1.5 mA
* ----------------------------------------------------------------------------

* input: DC block, base and emitter inductors
* Le sets the real part of the input near 50 ohm and Lb with the MIM tunes
* out the rest. Le is the smallest coil the PCell draws at w = 3u.
xcin    rf_in    in1      cap_cmim w=21.43e-6 l=21.43e-6
* inductor2 w = 3u, s = 2.1u, d = 46u, 1 turn: 119 pH estimated (current sheet)
lb1     in1      lb1_m    119.3p
rlb1    lb1_m    b1       3.05
xrb1    iref_lna b1       gnd rppd w=1e-6 l=5.68e-6

* lower devices
* Units of one role share one instance (m), which makes the receiver's
* transients about a third shorter than one instance a unit.
xq1     m1       b1       e1       gnd npn13G2 Nx=1 m=6
* inductor2 w = 3u, s = 2.1u, d = 18.5u, 1 turn: 40 pH estimated (current sheet)
le1     e1       le1_m    40.5p
rle1    le1_m    gnd      1.03

* cascode
xq1c    c1       vcas1    m1       gnd npn13G2 Nx=1 m=6

* steered group: dump units into vcc, floor unit into the load
xq1d    vcc      vdump1   m1       gnd npn13G2 Nx=1 m=5
xq1f    c1       vdump1   m1       gnd npn13G2 Nx=1

* load, with a parallel resistor
* The stages are stagger-tuned. At typical stages 1 and 2 with their
* interstages peak above the band (68 and 66 GHz) and stage 3 with the
* output network below it (56 GHz), so the gain holds within 0.7 dB from 58
* to 64 GHz. The rsil parallel resistors (about 2.0 and 0.93 kohm) set each
* stage's share. Their +3100 ppm/K rises with temperature, where the HBTs
* lose fT, and so lifts the hot corners.
* inductor2 w = 3u, s = 2.1u, d = 54.5u, 1 turn: 146 pH estimated (current sheet)
lc1     vcc      lc1_m    146.2p
rlc1    lc1_m    c1       3.74
xrq1    vcc      c1       gnd rsil w=0.5e-6 l=142.3e-6

* interstage: series MIM, shunt L to a bypassed base feed
xcs1    c1       b2       cap_cmim w=3.44e-6 l=3.44e-6
* inductor2 w = 3u, s = 2.1u, d = 46u, 1 turn: 119 pH estimated (current sheet)
lb2     b2       lb2_m    119.3p
rlb2    lb2_m    vb2      3.05
xrb2    iref_lna vb2      gnd rppd w=1e-6 l=4.26e-6
xcvb2   vb2      gnd      cap_cmim w=14.00e-6 l=14.00e-6

* ----------------------------------------------------------------------------
* Stage 2, 8 + 8 units and a group of 13 dump and 1 floor unit, 2.1 mA
* ----------------------------------------------------------------------------

* lower devices
xq2     m2       b2       gnd      gnd npn13G2 Nx=1 m=8

* cascode
xq2c    c2       vcas2    m2       gnd npn13G2 Nx=1 m=8

* steered group: dump units into vcc, floor unit into the load
xq2d    vcc      vdump2   m2       gnd npn13G2 Nx=1 m=13
xq2f    c2       vdump2   m2       gnd npn13G2 Nx=1

* load, with a parallel resistor
* The floor unit's collector adds capacitance at c2, so the coil is 6 pH
* under the stagger search's 127 pH to keep stage 2's peak where it was.
* inductor2 w = 3u, s = 2.1u, d = 46.5u, 1 turn: 121 pH estimated (current sheet)
lc2     vcc      lc2_m    120.9p
rlc2    lc2_m    c2       3.09
xrq2    vcc      c2       gnd rsil w=0.5e-6 l=67.4e-6

* interstage: series MIM, shunt L to a bypassed base feed
xcs2    c2       b3       cap_cmim w=4.04e-6 l=4.04e-6
* inductor2 w = 3u, s = 2.1u, d = 35u, 1 turn: 86 pH estimated (current sheet)
lb3     b3       lb3_m    86.1p
rlb3    lb3_m    vb3      2.20
xrb3    iref_lna vb3      gnd rppd w=1e-6 l=2.44e-6
xcvb3   vb3      gnd      cap_cmim w=14.00e-6 l=14.00e-6

* ----------------------------------------------------------------------------
* Stage 3, 14 + 14 units, 3.7 mA
* ----------------------------------------------------------------------------

* lower devices
xq3     m3       b3       gnd      gnd npn13G2 Nx=1 m=14

* cascode
xq3c    c3       vcas3    m3       gnd npn13G2 Nx=1 m=14

* load, with a parallel resistor
* inductor2 w = 3u, s = 2.1u, d = 41u, 1 turn: 104 pH estimated (current sheet)
lc3     vcc3     lc3_m    104.0p
rlc3    lc3_m    c3       2.66
xrq3    vcc3     c3       gnd rppd w=2e-6 l=3.00e-6

* load feed and clamp
* Driven hard at full gain, the stage's mean current nearly doubles and c3
* swung past 2.5 V at fast_hot. The 30 ohm feed lowers vcc3 as the mean
* current rises, and the four diode-connected units hold c3 within a diode
* of vcc3, so the upper devices stay below 1.5 V of VCE up to 0 dBm per
* tone. The feed costs about 0.12 V at idle, which the output P1dB at
* slow_hot can spare.
xrf3    vcc      vcc3     gnd rppd w=10e-6 l=0.90e-6
xcf3    vcc3     gnd      cap_cmim w=25.56e-6 l=25.56e-6
xqk3    c3       c3       vcc3     gnd npn13G2 Nx=1 m=4

* output: series MIM into 50 ohm, DC block
* The shunt resistor holds lna_out at gnd and keeps |S22| below 1 at low
* frequencies, where the stages' gain is gone and mu would approach 1.
xcout   c3       lna_out  cap_cmim w=7.43e-6 l=7.43e-6
xrso    lna_out  gnd      gnd rppd w=1e-6 l=7.58e-6
.ends lna
