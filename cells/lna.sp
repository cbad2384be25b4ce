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
* cascode loses its base feed.
* 100 um: the switch also carries the control pair's tail
xmsw    sw       pd       vcc      vcc sg13_hv_pmos w=100e-6 l=0.45e-6 ng=10 as=33e-12 ad=30e-12 ps=127e-6 pd=106e-6
* tap 60 to 80 mV above vcas, the top of the control divider
xrct    sw       vtap     gnd rppd w=1e-6 l=1.94e-6
xrch    vtap     vcas     gnd rppd w=1e-6 l=1.58e-6
xrcb    vcas     vd       gnd rppd w=1e-6 l=13.64e-6
xqd     vd       vd       gnd      gnd npn13G2 Nx=1
xrc3    vcas     vcas3    gnd rppd w=1e-6 l=1.00e-6
xccas3  vcas3    gnd      cap_cmim w=25.56e-6 l=25.56e-6

* gain control pair
* The pair splits its tail between the load cascodes' bases (vload) and
* the dump cascodes' bases (vdump) of stages 1 and 2. vload less vdump runs
* from about -150 to -200 mV at vgc = 0 to 150 mV or more at vgc = vcc.
* The higher of the two stays within 0.1 V of sw, so m1 and m2 sit at least
* as high as under a fixed base at vcas.
xqgl    vload    vcas     tail     gnd npn13G2 Nx=1
xqgd    vdump    vctl     tail     gnd npn13G2 Nx=1
* one unit at the stages' density, about 0.26 mA at 27 C and PTAT
xqgt    tail     btail    gnd      gnd npn13G2 Nx=1
* 9.1 kohm, the stages' base feed for one unit
xrgt    iref_lna btail    gnd rppd w=1e-6 l=34.75e-6
* 750 ohm: about 0.2 V of swing, and the cascodes' base current moves a
* base by 10 mV at most
xrgl    sw       vload    gnd rppd w=1e-6 l=2.75e-6
xrgd    sw       vdump    gnd rppd w=1e-6 l=2.75e-6

* control input
* The divider puts 0.12 of vgc on the pair's other base, which balances the
* pair near vgc = 0.8 V at typical. With pd high the PMOS opens the divider,
* so the pin draws no current wherever vgc is. With pd low up to 16 uA
* flows out of the pin at vgc = 0.
xrgh    vtap     vctl     gnd rppd w=1e-6 l=46.02e-6
* 10 um: 2 to 4 kohm on, a few percent of the divider
xmgp    vctl     pd       vpin     vcc sg13_hv_pmos w=10e-6 l=0.45e-6 ng=1 as=6e-12 ad=6e-12 ps=21.2e-6 pd=21.2e-6
xrgp    vpin     vgc      gnd rppd w=1e-6 l=334.5e-6

* steered cascode bases
xrc1    vload    vcas1    gnd rppd w=1e-6 l=1.00e-6
xrc2    vload    vcas2    gnd rppd w=1e-6 l=1.00e-6
xccas1  vcas1    gnd      cap_cmim w=25.56e-6 l=25.56e-6
xccas2  vcas2    gnd      cap_cmim w=25.56e-6 l=25.56e-6
xrd1    vdump    vdump1   gnd rppd w=1e-6 l=1.00e-6
xrd2    vdump    vdump2   gnd rppd w=1e-6 l=1.00e-6
xcdump1 vdump1   gnd      cap_cmim w=25.56e-6 l=25.56e-6
xcdump2 vdump2   gnd      cap_cmim w=25.56e-6 l=25.56e-6

* ----------------------------------------------------------------------------
* Stage 1, 6 + 6 units and 2 dump units, 1.5 mA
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
xq1a    m1       b1       e1       gnd npn13G2 Nx=1
xq1b    m1       b1       e1       gnd npn13G2 Nx=1
xq1c    m1       b1       e1       gnd npn13G2 Nx=1
xq1d    m1       b1       e1       gnd npn13G2 Nx=1
xq1e    m1       b1       e1       gnd npn13G2 Nx=1
xq1f    m1       b1       e1       gnd npn13G2 Nx=1
* inductor2 w = 3u, s = 2.1u, d = 18.5u, 1 turn: 40 pH estimated (current sheet)
le1     e1       le1_m    40.5p
rle1    le1_m    gnd      1.03

* cascode
xq1ca   c1       vcas1    m1       gnd npn13G2 Nx=1
xq1cb   c1       vcas1    m1       gnd npn13G2 Nx=1
xq1cc   c1       vcas1    m1       gnd npn13G2 Nx=1
xq1cd   c1       vcas1    m1       gnd npn13G2 Nx=1
xq1ce   c1       vcas1    m1       gnd npn13G2 Nx=1
xq1cf   c1       vcas1    m1       gnd npn13G2 Nx=1

* dump cascode into vcc
* two units: less capacitance at m1 at full gain than six, and 0.75 mA a
* unit when it takes the whole current
xq1da   vcc      vdump1   m1       gnd npn13G2 Nx=1
xq1db   vcc      vdump1   m1       gnd npn13G2 Nx=1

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
* Stage 2, 8 + 8 units and 3 dump units, 2.1 mA
* ----------------------------------------------------------------------------

* lower devices
xq2a    m2       b2       gnd      gnd npn13G2 Nx=1
xq2b    m2       b2       gnd      gnd npn13G2 Nx=1
xq2c    m2       b2       gnd      gnd npn13G2 Nx=1
xq2d    m2       b2       gnd      gnd npn13G2 Nx=1
xq2e    m2       b2       gnd      gnd npn13G2 Nx=1
xq2f    m2       b2       gnd      gnd npn13G2 Nx=1
xq2g    m2       b2       gnd      gnd npn13G2 Nx=1
xq2h    m2       b2       gnd      gnd npn13G2 Nx=1

* cascode
xq2ca   c2       vcas2    m2       gnd npn13G2 Nx=1
xq2cb   c2       vcas2    m2       gnd npn13G2 Nx=1
xq2cc   c2       vcas2    m2       gnd npn13G2 Nx=1
xq2cd   c2       vcas2    m2       gnd npn13G2 Nx=1
xq2ce   c2       vcas2    m2       gnd npn13G2 Nx=1
xq2cf   c2       vcas2    m2       gnd npn13G2 Nx=1
xq2cg   c2       vcas2    m2       gnd npn13G2 Nx=1
xq2ch   c2       vcas2    m2       gnd npn13G2 Nx=1

* dump cascode into vcc
* three units, 0.7 mA a unit when it takes the whole current
xq2da   vcc      vdump2   m2       gnd npn13G2 Nx=1
xq2db   vcc      vdump2   m2       gnd npn13G2 Nx=1
xq2dc   vcc      vdump2   m2       gnd npn13G2 Nx=1

* load, with a parallel resistor
* inductor2 w = 3u, s = 2.1u, d = 48.5u, 1 turn: 127 pH estimated (current sheet)
lc2     vcc      lc2_m    127.1p
rlc2    lc2_m    c2       3.25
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
xq3a    m3       b3       gnd      gnd npn13G2 Nx=1
xq3b    m3       b3       gnd      gnd npn13G2 Nx=1
xq3c    m3       b3       gnd      gnd npn13G2 Nx=1
xq3d    m3       b3       gnd      gnd npn13G2 Nx=1
xq3e    m3       b3       gnd      gnd npn13G2 Nx=1
xq3f    m3       b3       gnd      gnd npn13G2 Nx=1
xq3g    m3       b3       gnd      gnd npn13G2 Nx=1
xq3h    m3       b3       gnd      gnd npn13G2 Nx=1
xq3i    m3       b3       gnd      gnd npn13G2 Nx=1
xq3j    m3       b3       gnd      gnd npn13G2 Nx=1
xq3k    m3       b3       gnd      gnd npn13G2 Nx=1
xq3l    m3       b3       gnd      gnd npn13G2 Nx=1
xq3m    m3       b3       gnd      gnd npn13G2 Nx=1
xq3n    m3       b3       gnd      gnd npn13G2 Nx=1

* cascode
xq3ca   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3cb   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3cc   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3cd   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3ce   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3cf   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3cg   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3ch   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3ci   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3cj   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3ck   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3cl   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3cm   c3       vcas3    m3       gnd npn13G2 Nx=1
xq3cn   c3       vcas3    m3       gnd npn13G2 Nx=1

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
xqk3a   c3       c3       vcc3     gnd npn13G2 Nx=1
xqk3b   c3       c3       vcc3     gnd npn13G2 Nx=1
xqk3c   c3       c3       vcc3     gnd npn13G2 Nx=1
xqk3d   c3       c3       vcc3     gnd npn13G2 Nx=1

* output: series MIM into 50 ohm, DC block
* The shunt resistor holds lna_out at gnd and keeps |S22| below 1 at low
* frequencies, where the stages' gain is gone and mu would approach 1.
xcout   c3       lna_out  cap_cmim w=7.43e-6 l=7.43e-6
xrso    lna_out  gnd      gnd rppd w=1e-6 l=7.58e-6
.ends lna
