=======================
verity-beat datasheet
=======================

1 Description
=============

verity-beat is a 60 GHz self-heterodyne square-law down-converter on IHP
SG13G2. The transmitter sends its carrier beside the data tone, and a
balanced npn13G2 pair squares the two, so the beat appears at the IF with
no receiver oscillator. The pair's fundamental cancels at its shared
collector. A quarter-size replica pair with a quarter-scaled TIA half sets
the differential IF reference, and R_t in the pair's common emitter carries
only its IF current, so the pair, not the TIA, sets the top of the input
range. A diode mirror biases both pairs from a reference current, a
resistive shunt-feedback TIA turns the beat current into voltage, and
emitter followers drive a 100 ohm differential load. A thick-oxide PMOS
mirror of the reference current feeds 150 uA, a quarter of the pair's idle
current, into the TIA input and 37.5 uA into the replica's, so Rf carries
less DC and can be larger at the same output level. The 60 GHz match is a
lumped LC network outside the drawn core.

The signal path is shown below.

::

   pad_p/pad_n      rf_p/rf_n             x_sq / x_ref           tia_p/tia_n       out_p/out_n
   100 ohm --> match ------> sqpair -------> tia -----------------> buffer --------> 100 ohm diff
   source     (L Q=15,       Q1,Q2 8+8 units main: Q5, Rc, Rf, Cf   Q7,Q8 12 units  + 50 fF/side
               MIM C)        R_t 24 ohm      replica: quarter copy  R_E to gnd
                             R_B 600 ohm         ^
                             Q3,Q4 2+2 units     | 150 uA into x_sq, 37.5 uA into x_ref
                                ^ vbias          feed (Qf 4 units, PMOS mirror)
                                +---- bias (Iref 150 uA, Qr 4 units, 4 R_t, C_B 2 pF)
              |<------------------ core (drawn) ---------------------->|

The IP has no logic, no clock and no trim. There is therefore no digital
flow (no OpenROAD run) and no logic fault.

2 Pins
======

The top level ``verity_beat`` (cells/verity_beat.sp) has the pins listed in
the table below.

============== ========= ============================================================================
Pin            Direction Function
============== ========= ============================================================================
pad_p, pad_n   input     60 GHz input, 100 ohm differential, AC coupled by the match
iref           input     reference current, 150 uA from vcc
pd             input     power-down, CMOS level from gnd to vcc, high for off
out_p, out_n   output    IF output, DC coupled near 0.26 V, into a floating 100 ohm differential load
vcc            supply    1.425 to 1.575 V
gnd            supply    ground and substrate
============== ========= ============================================================================

The drawn core also brings out x_sq, x_ref, e_sq and e_ref as test pins,
and its TIA loops are closed in the top level (tia_p to fb_p, tia_n to
fb_n).

The outputs idle at 255 mV into the floating load with 50 fF a side
(power bench at typical, ``signoff sim signoff/verity_beat.toml power
--corner typical`` on commit 917e35e, core extracted, match, pdctl and
buffer as schematics).

3 Operating range
=================

The IP is specified over the range in the table below.

=========================== ================================================== ===================================================
Quantity                    Range                                              Note
=========================== ================================================== ===================================================
Supply vcc                  1.425 to 1.575 V
Temperature                 0 to 85 C
Reference current iref      150 uA
LO and RF frequency         58 to 64 GHz                                       band of the S11 row
Input power per tone        -45 dBm to P1dB                                    square law, P1dB at least -23.7 dBm
Beat frequency              0.1 to 2 GHz                                       IF -3 dB bandwidth at least 3.3 GHz
Load                        100 ohm differential, floating (no DC path to gnd) with 50 fF a side, AC couple a load returned to gnd
=========================== ================================================== ===================================================

The corners of every run are listed in the table below. Resistor,
capacitor and HBT columns name the kit's corner libraries.

=========== ======= ======= ====== ========= ========= =====
Corner      Process vcc (V) T (C)  Resistors Capacitor HBT
=========== ======= ======= ====== ========= ========= =====
typical     tt      1.5     27     typical   typical   typical
slow_cold   ss      1.425   0      wcs       wcs       wcs
slow_hot    ss      1.425   85     bcs       wcs       wcs
fast_hot    ff      1.575   85     bcs       bcs       bcs
=========== ======= ======= ====== ========= ========= =====

4 Electrical characteristics
============================

Every figure in the table below comes from one run, ``signoff run
signoff/verity_beat.toml`` of commit 8a6db88 (SIGNOFF PASS), called run B
in this document. Run A is the earlier signed-off core of commit 7f5149f,
before the compact pair array and the DC feed. Later commits add the
power-down switches, whose effect on the converter section 10.4 gives. The drawn core is simulated from its extracted layout
(capacitance only), and the match and buffer from their schematics, with the
rf feed's computed resistance in the top level. Minimum and maximum are
taken over the four corners, and typical is the typical corner. Input power
is -35 dBm per tone at 60 and 60.5 GHz unless stated.

============================== ======== ======== ======== ======== ==========================
Figure                         Min      Typical  Max      Unit     Bench figure
============================== ======== ======== ======== ======== ==========================
Conversion gain                -13.60   -7.16    -7.12    dB       beat.cg_db
Slope, -45 to -35 dBm          (typical only)    1.976    dB/dB    slope.slope_db_per_db
Input P1dB                     -23.74   -22.34   -19.30   dBm      p1db.p1db_dbm
Output power at P1dB           -20.50   -17.75   -14.87   dBm      p1db.pout_p1db_dbm
IF chain headroom              5.53     6.45     6.45     dB       p1db.headroom_db
Least Q5 current at P1dB       0.501    0.528    0.528    of idle  p1db.q5_min_ratio
IF -3 dB bandwidth             3.32     4.39     5.64     GHz      ifbw.bw_ghz
Beat droop, 2 GHz over 0.5 GHz -1.38    -0.87    -0.41    dB       ifbw.drop_2ghz_db
Transimpedance, x_sq to output 251.3    307.7    325.2    ohm      ifbw.zt_lf_ohm
S11, worst from 58 to 64 GHz   -10.89   -10.89   -9.17    dB       s11.s11_max_db
LO leak, no mismatch           -86.1    -86.1    -78.6    dBc      beat.lo_leak_dbc
Idle offset, no mismatch       0.63     1.11     1.89     mV       power.offset_mv
Power at 1.5 V, 27 C           (typical only)    22.30    mW       power
TIA phase margin, worst loop   106.8    111.9    116.7    deg      stability.pm_deg
Start-up                       1        1        1                 startup.started
Output noise at 500 MHz        22.1     29.9     31.7     nV/rtHz  noise.out_noise_nv
============================== ======== ======== ======== ======== ==========================

The corner of each extreme is given in the next table.

============================== ================= =================
Figure                         Lowest at         Highest at
============================== ================= =================
Conversion gain                slow_hot          slow_cold
Input P1dB                     slow_cold         slow_hot
IF chain headroom              slow_cold         typical
IF -3 dB bandwidth             slow_cold         fast_hot
S11, worst in band             typical (-10.89)  fast_hot (-9.17)
LO leak, no mismatch           typical           slow_hot
Output noise at 500 MHz        slow_hot          slow_cold
============================== ================= =================

Matching is judged at slow_cold, 1.425 V, 0 C, over 200 fixed-seed mismatch
samples of run B (the kit's mismatch models, extracted core, with the
feed's PMOS units drawing their own samples). Every
sample keeps each squaring VCE above 0.3 V and the untrimmed offset within
60 mV, as the table below shows.

================================= =========
Figure                            Value
================================= =========
Yield                             1.0
Output offset, mean               2.59 mV
Output offset, sigma              7.74 mV
Output offset, largest magnitude  22.6 mV
Least squaring VCE                0.847 V
================================= =========

The LO leak in the first table of this section is without mismatch, and
says only how evenly the two rf inputs are drawn. The fundamental cancels
at x_sq only as well as Q1 and Q2 match, so mismatch sets the leak of a
real part. ``make leak`` runs the beat bench at typical over 32 fixed-seed
mismatch samples of the extracted core and writes each sample's leak to
doc/lo_leak.csv. Its figures, from commit 8a6db88, are given in the table
below.

================================= =========
Figure                            Value
================================= =========
LO leak, median                   -42.7 dBc
LO leak, worst                    -32.3 dBc
LO leak, best                     -66.6 dBc
Samples                           32
================================= =========

5 Overdrive behaviour
=====================

The IF output follows square law up to P1dB at every corner. Above it the
pair's DC rise, equal to the beat for equal tones, pushes the TIA output
towards its one-sided limit, and the beat folds back. The figure below is
made by ``make sweep`` from run B. The transistor curves are the p1db
bench's own sweeps of that run (4 dB steps from -40 to -12 dBm), with each
corner's square-law line and P1dB marked, and the model's curves run from
-45 to -10 dBm in 1 dB steps beside them. The p1db bench now stops at P1dB
(doc/design_notes.rst, note 33), so a later ``make sweep`` plots its runs
at -40 and -24 dBm and next to P1dB, and the table below stays the record
of the fold-back.

.. image:: if_output.png

Where the output peaks on transistors is given in the table below, on the
4 dB grid of the sweep. At every corner the output falls beyond its peak,
by 6 dB at typical and 9 dB at slow_cold at -12 dBm, the top of the sweep.

=========== ========= ============= =========== ==================
Corner      P1dB      Input at peak Peak output Output at -12 dBm
=========== ========= ============= =========== ==================
typical     -22.3 dBm -16 dBm       -11.8 dBm   -17.8 dBm
slow_cold   -23.7 dBm -20 dBm       -14.9 dBm   -24.0 dBm
slow_hot    -19.3 dBm -16 dBm       -13.1 dBm   -14.5 dBm
fast_hot    -19.7 dBm -16 dBm       -9.2 dBm    -10.8 dBm
=========== ========= ============= =========== ==================

The model agrees with the transistors within 0.46 dB up to -20 dBm per
tone at every corner, and within 0.47 dB at -16 dBm. At -12 dBm the
transistors fold back further than the model's hard clip, which reads up
to 2.9 dB high (slow_cold). The model is used only up to P1dB (section 8).

6 IF response and input match
=============================

The IF response against beat frequency is shown below, made by ``make
ifresponse`` from run B. The model curve is the model at -35 dBm per tone
with the LO at 60 GHz and the RF tone moved. The transistor curve is the
model bench's AC run of the chain from a test current at x_sq to the
output, at the same corner. The one-pole model matches the chain at its
-3 dB point and differs from it by 0.35 dB at most (near 2 GHz at
slow_cold), where the chain falls faster than one pole.

.. image:: if_response.png

Neither curve carries the match's response as the RF tone moves up to
64 GHz. The ifbw bench's beat droop in section 4 holds both.

The differential input reflection at the pads, against a 100 ohm
reference, is shown below, made by ``make s11curve`` (``signoff sim
signoff/verity_beat.toml s11`` at the four corners, extracted core). The
match and core in that run are those of run B. The match is chosen for
the least worst S11 over the four corners rather than centred at one
frequency, because its series MIM moves by 10 % between the capacitor
corners (doc/design_notes.rst, note 17).

.. image:: s11.png

7 Noise
=======

The IF output noise density with both tones off comes from a ``.noise`` run
at the idle operating point at every corner (noise bench, run B). ngspice
has no periodic noise analysis and its devices are silent in transient, so
the noise under drive, including the pair's noise folded by the LO, is not
simulated. These figures are an estimate.

=========== ============ ============ ============
Corner      100 MHz      500 MHz      2 GHz
=========== ============ ============ ============
typical     31.10        29.94        20.36
slow_cold   33.68        31.74        18.99
slow_hot    22.92        22.09        15.22
fast_hot    26.66        26.04        19.75
=========== ============ ============ ============

All values are in nV per root hertz, differential at out_p and out_n. They
are about 1.5 dB above run A's, by the same step as the gain, because the
larger Rf acts on the noise sources already there, chiefly the replica's
base feed resistors. With the feed replaced by ideal sources the output
noise on the schematic is unchanged, so the feed's own noise is negligible
(doc/design_notes.rst, note 18). The
estimate counts only if the kit's poly resistors make thermal noise in
``.noise``. The same bench runs one rppd unit (as in Rf) and one rsil unit
(as in R_t) alone, and their open-circuit noise is within 1e-5 of
sqrt(4 k T R) at every corner, which the rows rppd_noise and rsil_noise
hold between 0.9 and 1.1.

8 Model
=======

model/verity_beat_model.sv is a real-number SystemVerilog model of the
whole IP. At a 0.25 ps step it computes the differential output above idle
from the differential open-circuit source voltage x:

::

   y = clip( H_pole( k_sq x^2 / (1 + x^2/x_c^2) ) ),   clip(h) = min(h, clip_mv)

k_sq is the beat coefficient of match, pair, TIA and buffer, x_c the pair's
compression through R_t, H_pole a one-pole IF response and clip the
one-sided limit of the IF chain. The x^2 term carries the DC rise, which
passes the pole and the clip as it does in the transistors. The model reads
its parameters from a text file named by ``+params=FILE`` and stops with an
error on a missing, garbled or out-of-range value. It runs in Icarus Verilog
(``-g2012``) and Verilator (``--binary``), and ``make test-model`` checks it
in both.

The model bench (tools/model.py, a command bench on the extracted core)
fits the parameters at each corner from the blocks' own runs:

* k_sq and x_c from the beat current of match and pair at -40 and -28 dBm
  per tone, with x_sq held at its operating point by a source, times the
  chain's low-frequency transimpedance;
* pole_ghz from the -3 dB point of the chain's AC response from x_sq to the
  output;
* clip_mv from the chain's 1 dB compression under a one-sided test current
  i (1 - cos wt) at x_sq, with RF off.

It then runs the model in Icarus and the whole circuit on transistors at
-35 dBm per tone. The table below gives the parameters and the agreement of
run B.

=========== ======== ======= ======== ======== ============ ============ ==========
Corner      k_sq     x_c     pole     clip     CG model     CG transist. Error
            (1/V)    (V)     (GHz)    (mV)     (dB)         (dB)         (dB)
=========== ======== ======= ======== ======== ============ ============ ==========
typical     13.834   0.317   4.39     224.2    -7.251       -7.131       0.120
slow_cold   14.069   0.300   3.32     148.3    -7.153       -7.098       0.055
slow_hot    6.566    0.453   4.09     196.1    -13.699      -13.595      0.104
fast_hot    10.369   0.398   5.64     310.5    -9.709       -9.547       0.163
=========== ======== ======= ======== ======== ============ ============ ==========

The model_agreement row (error at most 1 dB) is met at every corner, with
0.163 dB at worst. The model is valid for 60 GHz tones with a beat from 0.1
to 4 GHz and for input power up to P1dB, where it holds the transistors
within 0.46 dB (section 5). Above P1dB its hard clip only approximates the
chain's softer compression. It carries no noise, no mismatch and no LO leak.

9 Layout
========

The drawn core holds the squaring pair, the replica, the bias mirror, the
DC feed and the TIA with its feedback resistors, made from the kit's
npn13G2 cell and its rppd, rsil, cmim and thick-oxide PMOS PCells by
layout/core.py and layout/feed.py. It is clean in DRC and LVS and is
extracted for every run. Its figures are listed in the table below, from
``signoff run signoff/core.toml`` of commit 8a6db88 (SIGNOFF PASS,
extracted layout). The rf feed resistance is computed from the drawn
geometry by ``make layout`` and the rf wiring is read from the extracted
layout by ``make rf-feed``.

================================= ======================
Figure                            Value
================================= ======================
Outline                           126.15 by 111.90 um
Area                              14,116 um2
Wiring capacitance                382 fF
Core IF bandwidth, worst          3.21 GHz at slow_cold
rf feed resistance, rf_p and rf_n 0.574 and 0.584 ohm
rf wiring, rf_p and rf_n          26.35 and 26.36 fF
x_sq and x_ref wiring             63.2 and 38.1 fF
================================= ======================

.. image:: core_layout.png

The pair forms a 4 by 4 common-centroid array, and the replica and Qr a
2 by 4 common-centroid block beside it in the same rows, with a row of
shorted dummies above and below. rf_p enters from below and rf_n from
above, each on TopMetal1 in its own gaps between the pair columns, so
neither input crosses the other. Q5 and Q6 form a 2 by 5 array with a
dummy at each end. The feed sits above the pair array as one
common-centroid row of nine PMOS units, with its source resistors, gate
filter and Qf beside them. R_t is tapped at the array centre, and R_t, C_B,
Qr's R_t and the feed's ground return to one local ground bar, apart from
Q5's emitters. Every R_t string and emitter join climbs through via arrays
sized for the same share of its string, which layout/core.py computes at
about 5.5 % for the strings. Extraction is capacitance only, so the rf
feed's resistance is computed from the drawn geometry and carried in the
top level, and the strings' via resistance is not simulated.

10 Receiver
===========

10.1 Description
----------------

The receiver (cells/verity_beat_rx.sp) puts a three-stage cascode LNA and
a lumped lattice balun ahead of the converter's pads and leaves the
converter unchanged behind them. The LNA's stages have 6, 8 and 14 unit
pairs of npn13G2 at about 0.26 mA a unit, on the flat bottom of NFmin
against current (1.88 dB at 0.30 mA a unit, 60 GHz, lna_density bench at
typical, one schematic unit, ``signoff sim`` at commit bfcac6f). Stage 1
is matched to 50 ohm by a 40 pH emitter inductor and a 119 pH base
inductor. Series MIMs and one-turn shunt inductors of 119 and 86 pH join
the stages, and each load is a tuned inductor with a parallel resistor.
The loads are stagger-tuned. Stages 1 and 2 with their interstages peak
above the band and stage 3 with the output network below it, so the LNA's
gain is flat across 58 to 64 GHz at typical (section 10.4). Stage 3's tank
is fed from vcc through 30 ohm, and four diode-connected units clamp its
collector within a diode of that feed, so the upper devices stay below
1.5 V of VCE when stage 3 is driven hard. An 84 fF MIM matches the last
collector to lna_out and blocks its DC. The cascode bases hold every lower
device near 0.5 V and every upper one near 1.0 V of VCE. One diode mirror
biases the three stages from iref_lna, which must be proportional to
absolute temperature. Stages 1 and 2 carry the gain control of section
10.4.

The balun is a series 184 pH inductor and a series 37 fF MIM from lna_out
to the pads, with a shunt 44 fF MIM at pad_p and a shunt 184 pH inductor
at pad_n. A trap at the pads gives the common mode a low impedance: a
249 pH inductor from each pad to a 55 fF MIM to ground resonates at
61 GHz for the common mode, and a 14 fF MIM across the pads tunes the same
inductors out of the differential path. Every inductor is an ideal L with
a series R for Q = 15 at 61 GHz, and the inductor2 size that draws it (w,
s, d, turns, current-sheet estimate) is given beside it.

10.2 Pins
---------

The receiver's top level ``verity_beat_rx`` has the pins in the table
below.

============== ========= ============================================================================
Pin            Direction Function
============== ========= ============================================================================
rf_in          input     60 GHz input, 50 ohm single-ended, AC coupled
iref           input     converter reference current, 150 uA from vcc
iref_lna       input     LNA reference from vcc, 150 uA at 27 C, proportional to T
vgc            input     gain control, analog from gnd (least gain) to vcc (full gain)
pd             input     power-down, CMOS level from gnd to vcc, high for off
out_p, out_n   output    IF output, DC coupled near 0.26 V, into a floating 100 ohm differential load
vcc            supply    1.425 to 1.575 V
gnd            supply    ground and substrate
============== ========= ============================================================================

out_p and out_n are the converter's own outputs, at the idle level of
section 2.

The receiver has two modes. With pd low it runs with its gain set by vgc.
With pd high it is off (section 10.6). vgc may sit anywhere from gnd to
vcc in either mode. With pd low about 13 uA flows from vcc out of the pin
at vgc = 0, from the 0.020 mW rise of the LNA's supply power at typical
(lna bench of run D, section 10.3). With pd high the pin draws at most
0.1 nA at every corner with vgc at vcc or gnd (pd bench of run D).

10.3 Characteristics
--------------------

Every figure in the table below comes from run D, ``make check`` of commit
c5c2448 on a clean clone (both configurations SIGNOFF PASS), with the core
extracted and the LNA, balun, switches, match and buffer as schematics. Two
tones of -55 dBm each at 60 and 60.5 GHz enter rf_in from a 50 ohm source,
and vgc is at vcc, unless stated. Minimum and maximum are taken over the
four corners.

============================== ======== ======== ======== ======== ============================
Figure                         Min      Typical  Max      Unit     Bench figure
============================== ======== ======== ======== ======== ============================
Conversion gain, -55 dBm       13.22    38.89    44.75    dB       rx.cg_db
Beat line                      500      500      500      MHz      rx.beat_mhz
SNR estimate, 0.1 to 2 GHz     8.19     16.13    16.13    dB       rx.snr_db
SNR estimate, -58 dBm          2.82     13.03    13.03    dB       rx.sensitivity_snr_db
SNR edge, 10 dB                -60.92   -60.86   -53.93   dBm      rx.snr_edge_dbm
LNA gain s21 at 61 GHz         24.22    33.97    38.39    dB       lna.s21_61g_db
LNA gain spread, 58-64 GHz     0.09     0.09     2.63     dB       flatness.lna_spread_db
Beat flatness, 3 tone pairs    1.94     2.77     7.91     dB       flatness.flatness_db
LNA gain range, vgc            38.07    39.02    39.02    dB       lna.gain_range_db
Least gain step, vcc/10        0.0355   0.0364   0.2724   dB       lna.vgc_step_min_db
S11 at rf_in, all vgc          -20.92   -18.09   -15.75   dB       lna.rx_s11_db
Noise figure, LNA and balun    3.63     3.95     6.30     dB       lna.nf_db
LNA output P1dB, one tone      -5.33    0.19     3.22     dBm      lnap1db.op1db_dbm
Departure, vgc = vcc           -58.31   -56.33   -43.47   dBm      lnap1db.rx_departure_dbm
Largest LNA VCE there          0.931    0.956    0.956    V        lnap1db.vce_max_v
Departure at vgc = 0, least    -25.5    -25.5    -25.5    dBm      mingain.departure_dbm
LNA compression, vgc = 0       0.011    0.034    0.067    dB       mingain.lna_compression_db
Stability factor mu, least     1.0475   1.0517   1.0569            lna.mu_min
LNA supply power               10.31    12.42    16.50    mW       lna.power_mw
Receiver supply power          27.65    34.83    46.03    mW       pd.power_on_mw
Supply current, pd high        0.62     0.64     0.87     uA       pd.pd_current_ua
Beat 200 ns after wake         0.00     0.00     0.00     dB       pdwake.wake_error_db
============================== ======== ======== ======== ======== ============================

The rx_power row holds 45 mW at typical, where the receiver draws
34.47 mW (rx bench). At fast_hot it draws 45.67 mW in the rx bench and
46.03 mW in the pd bench, whose references are PMOS mirrors, and the LNA
alone takes 16.50 mW, because iref_lna rises with absolute temperature
and vcc is at its highest. The corners of the extremes are given in the next table.

============================== ================= =================
Figure                         Worst             Best
============================== ================= =================
Conversion gain                slow_hot          fast_hot
SNR estimate                   slow_hot          typical
SNR edge                       slow_hot          fast_hot
LNA gain                       slow_hot          fast_hot
Beat flatness                  slow_hot          fast_hot
LNA gain range                 slow_hot          typical
S11 at rf_in                   fast_hot          slow_cold
Noise figure                   slow_hot          fast_hot
LNA output P1dB                slow_hot          fast_hot
Departure, vgc = vcc           fast_hot          slow_hot
Largest LNA VCE                typical           slow_hot
Receiver supply power          fast_hot          slow_cold
Supply current, pd high        fast_hot          slow_cold
============================== ================= =================

The noise figure is taken at the converter's pads with the converter
connected as the load, from .noise, as the total output noise over the
part of the 50 ohm source scaled to 290 K. The SNR is an estimate: the rx
bench adds the receiver's idle output noise (.noise, tones off) to the
front end's noise at the pads beaten against both tones through the
squaring coefficient measured in the same transient. It leaves out the
converter's own noise under drive, noise folded down from the tones'
harmonics and the noise-by-noise term, and it counts the converter's own
input noise at the pads twice. The SNR at -58 dBm per tone (rx_sensitivity)
is the -55 dBm estimate scaled by the square law, so that for each dB
less input the beat falls 2 dB, the beaten noise 1 dB and the idle noise
not at all, and the SNR edge is the level where that scaling reaches
10 dB. The receiver's departure from square law
is taken from two-tone runs 3 dB apart at rf_in, interpolated, and the
LNA's two-tone compression there is printed beside it
(lnap1db.lna_compression_db), so the converter, not the LNA, leaves square
law first. The largest VCE is interpolated between the two runs either side
of the departure.

The beat's flatness is read from one ac run of the whole receiver as the
sum in dB of the two tones' transfers from rf_in to the core's rf pins, at
the tone pairs 58.0/58.5, 61.0/61.5 and 63.5/64.0 GHz, and checked once
against two-tone transients (design note 38). At the slow corners the
balun and the converter's match, whose MIMs move with the cap corner
against fixed inductors, tilt the beat down across the band, so the row is
judged at typical and printed at every corner.

The receiver's S11 and the LNA's gain between 50 ohm ports are shown
against frequency below at vgc = vcc (``make rxcurve`` from the lna bench
of run D).

.. image:: rx_sparams.png

10.4 Gain control
-----------------

vgc sets the gain of LNA stages 1 and 2 by current steering. Each stage's
lower devices keep their current, and a group of units whose bases move
together takes the share that the control sets away from the load
cascodes. The group holds dump units with their collectors on vcc and one
floor unit with its collector on the stage's load. At vgc = 0 the group
takes the whole current and the floor unit passes its share of it, 1 of 6
in stage 1 and 1 of 14 in stage 2, so the least gain is set by a ratio of
identical units at every corner and drive level. Stage 1 steers first as
vgc falls from vcc and stage 2 below it, so at 15 dB under full gain stage 2
still runs near full gain with its cascodes on a high base. Stage 3 is not
steered.

Each stage has its own pair of npn13G2 units, with a one-unit tail mirrored
from iref_lna and collector resistors from vcc, whose outputs drive the
load cascodes' and the group's bases. The pairs' fixed bases take their
references from a divider of the switched supply. The other bases take
vgc through a resistor divider and a 10 um thick-oxide PMOS that pd opens,
so the pin draws no current with pd high. The law is monotonic and falls
in two steps, stage 1's pair balanced near 1.0 V and stage 2's near
0.55 V at typical, where the gain moves by up to 13 dB for a tenth of vcc.
The top and bottom fifths of the range move the gain by less than 0.5 dB
at typical, and the setting 15 dB under full gain is 0.79 V. The table below gives S21 at 61 GHz between 50 ohm ports against vgc at
the four corners (lna bench of run D, LNA alone, vgc in tenths of vcc).

============ ========== ========== ========== ==========
vgc          typical    slow_cold  slow_hot   fast_hot
============ ========== ========== ========== ==========
vcc          33.97      28.89      24.22      38.39
0.9 vcc      33.93      28.84      23.95      38.35
0.8 vcc      33.71      28.57      22.79      38.06
0.7 vcc      30.92      25.27      19.43      35.40
0.6 vcc      21.74      15.98      13.78      27.13
0.5 vcc      17.97      12.79      8.61       22.53
0.4 vcc      13.51      8.52       3.65       17.82
0.3 vcc      0.38       -4.47      -3.76      5.84
0.2 vcc      -4.61      -9.63      -10.63     0.25
0.1 vcc      -5.00      -9.99      -13.19     -0.39
0            -5.05      -10.03     -13.85     -0.48
============ ========== ========== ========== ==========

The same law is drawn below (``make rxcurve`` from the lna bench of run D).

.. image:: gain_vgc.png

The LNA's gain between 50 ohm ports against frequency at vgc = vcc,
vcc/2 and 0 is drawn below at typical (the same run). At typical the gain holds within 0.09 dB from 58 to 64 GHz at vgc = vcc
and vcc/2 and within 0.21 dB at vgc = 0, so the control moves the band
as a whole. At slow_hot the spread is 2.63, 2.25 and 1.72 dB at the three
settings, and at fast_hot 0.32, 0.35 and 0.51 dB (doc/lna_band.csv).

.. image:: lna_band.png

Driven hard, the LNA's upper devices take more VCE than at idle, most at
fast_hot, where the gain is highest. The table below gives the largest
input per tone that keeps every LNA VCE within 1.5 V against the gain
setting (``make safeinput`` at commit dfdbfb9, fast_hot, two tones
at 60 and 60.5 GHz into the receiver, core extracted). At full gain the
search steps the input in 5 dB from -45 dBm, each lower gain starts 5 dB
under the last crossing, and every crossing is bisected twice, up to
-10 dBm.

====================== ============ ==========================
Under full gain        vgc          Largest input per tone
====================== ============ ==========================
0 dB (full gain)       1.575 V      -32.12 dBm
5 dB                   1.056 V      -27.12 dBm
10 dB                  0.968 V      -22.60 dBm
15 dB                  0.838 V      -18.06 dBm
20 dB                  0.641 V      -13.29 dBm
25 dB                  0.564 V      -10.80 dBm
30 dB                  0.505 V      above -10 dBm
38.9 dB (vgc = 0)      0.000 V      above -10 dBm
====================== ============ ==========================

.. image:: safe_input.png

At full gain two tones of -32.1 dBm each take an LNA VCE to 1.5 V, and
each 5 dB of gain taken off raises that level by 2.5 to 5.0 dB, up to
-10.80 dBm at 25 dB under full gain. At 30 dB under full gain and at
vgc = 0 no level up to -10 dBm reaches 1.5 V. A gain loop must therefore
start from vgc = 0 and raise the gain until the output reaches its level,
and never start at full gain with an unknown input. The lna_vce_overdrive row holds two tones of
-20 dBm at vgc = 0 and at the vgc 15 dB under full gain at fast_hot.

10.5 Input range
----------------

At one setting the receiver works between its SNR edge, where the
estimated SNR falls to 10 dB, and its 1 dB departure from square law. The
table below gives both per corner at vgc = vcc and at vgc = 0. The edges at
vgc = 0 come from ``make range`` at commit edad546 and the rest from run D.
No run of the mingain bench departs up to its highest level of -25.5 dBm
per tone, so the departures at vgc = 0 are lower bounds.

============ ================ ================ ================ ==================
Corner       Edge, vcc        Departure, vcc   Edge, vgc = 0    Departure, vgc = 0
============ ================ ================ ================ ==================
typical      -60.86 dBm       -56.33 dBm       -28.20 dBm       above -25.5 dBm
slow_cold    -58.70 dBm       -51.76 dBm       -22.72 dBm       above -25.5 dBm
slow_hot     -53.93 dBm       -43.47 dBm       -17.10 dBm       above -25.5 dBm
fast_hot     -60.92 dBm       -58.31 dBm       -32.05 dBm       above -25.5 dBm
============ ================ ================ ================ ==================

At typical the receiver reaches 10 dB of SNR from -60.86 dBm per tone at
full gain and stays in square law up to at least -25.5 dBm at vgc = 0,
which holds the plan's -60 to -30 dBm per tone. At slow_hot the LNA's
lower gain and higher noise figure put the full-gain SNR edge at
-53.93 dBm, 6.1 dB short of -60 dBm. The rx_sensitivity row, the link
budget, is judged at typical.

Between the two ends the window moves with the LNA's gain. Taking gain
away raises the departure by the same amount while the LNA stays linear
(its compression at vgc = 0 and -30 dBm per tone is 0.067 dB at most), and
raises the SNR edge by no more, because the later stages' share of the
input-referred noise grows at most as fast as the gain ahead of them
falls. Each window is therefore at least as wide as the full-gain one,
2.6 dB at fast_hot and 4.5 dB at typical, and the settings in between
carry the span from the full-gain edge to the least-gain departure. This
is argued from the two ends. The settings in between are not run one by
one, and no bench runs a gain loop.

10.6 Power-down
---------------

pd high opens a 40 mm thick-oxide PMOS header (cells/pdctl.sp) between
vcc and the core's vcc port, which stops the TIA and the DC feed, opens
2 mm thick-oxide NMOS foot switches under the followers' R_E
(cells/buffer.sp), and opens a PMOS switch in the LNA's cascode bias,
which also feeds the gain control's references and divider. A second
thick-oxide PMOS opens the vgc input. iref and iref_lna must stop at their
source. The power-down benches model each as a thick-oxide PMOS mirror
whose master current falls to zero with pd, because an ideal current
source into an opened pin would be forced to any voltage. Four thick-oxide
inverters drive the switches from pd. On wake the foot switches close
3.9 ns after pd falls and the header's gate falls by 11.6 ns, and 200 ns
after pd falls the beat equals that of a copy awake throughout (pdwake
bench of run D). The pd bench reads the supply current, with the vgc
pin's current added, as the mean from 2 to 3 us after pd rises, with vgc
at vcc and again at gnd. It is an upper bound, because nodes behind the
switches keep discharging for several microseconds (0.5 uA at 6 us at
fast_hot). The edge times, the 6 us figure and the header's drop below
come from transients run while the switches were sized, with the core
extracted and the switches as schematics, and are not rerun by a committed
bench.

The header drops 2.5 mV at slow_hot. With it and the foot switches in
place the converter's rows at its own pads move by at most 0.03 dB of
conversion gain, and tia_crest_current falls from 0.501 to 0.5001 at
slow_hot (README, section 1). A 13 mm header gave 0.4983 and a 26 mm one
0.4996, below the row's 0.5.

10.7 Not covered
----------------

The inductors of the LNA and the balun are ideal with a series loss for
Q = 15 and are not drawn. The LNA, balun and switches are schematics, and
the wiring between them and the converter is not estimated. The
real-number model covers the converter only, and has no gain control. The
noise under drive is an estimate (section 10.3). No row holds the balun's
balance. Into the converter it is 0.64 dB and 6.2 degrees at worst from
58 to 64 GHz, and the loss into the converter is 1.32 dB at worst (balun
bench at every corner, ``signoff sim`` at commit 2b904ae, schematic balun,
core extracted in the converter's input). The receiver's gain rows are
measured through it. No rx_p1db row is built. The gain law's settling
time, its noise and the vgc pin's own bandwidth are not simulated, nor is
a gain loop. The departure at vgc = 0 is a lower bound (section 10.5), and
the full wake transient with the tones on throughout is not run.

11 Verification
===============

``make check`` runs the project's tests, the model tests in both
simulators, draws the core, and signs off both configurations. Six faults
are planted as patches on a copy and must each be caught, as listed in the
table below.

======================================================== ==========================
Fault                                                    Caught by
======================================================== ==========================
Replica bases drawn onto the rf_n track                  LVS of the core
One R_E unit of the out_p follower returned to vcc       idle_offset row
Match series MIMs sized for the differential 21.9 fF     s11 row
Replica feed drawn and netlisted with four units         idle_offset row
LNA cascode-bias switch with its gate on gnd             pd_current row
LNA stage 2 dump units' collectors on the load           lna_gain_range row
======================================================== ==========================

With the third fault the model bench's k_sq falls from 13.83 to 11.13
1/V at typical, and the conversion gain at slow_hot falls to -14.83 dB
(``signoff sim`` of the model and beat benches on the patched copy of
commit 8a6db88, extracted core). The fourth fault feeds 150 uA in place of
37.5 uA into x_ref. It passes DRC and LVS, and the power bench's idle
offset moves from 1.1 to 124.0 mV at typical (103.6 to 127.4 mV over the
corners, patched copy of commit 8a6db88).

The second fault moves the idle output offset by 246 to 308 mV over the
corners, and the fifth leaves 143.6 uA of supply current with pd high at
typical (power and pd benches on patched copies of commit 09f265b).

The sixth fault leaves the steered current of stage 2 on its load, so the
gain range falls from 39 to 15.76 dB at typical and the law is no longer
monotonic (lna bench on a patched copy of commit b78abeb).

The crossing corners are recorded in doc/crossings.rst, with the
receiver's lna and rx benches among them.

12 Not covered
==============

The IP has no logic, clock or trim, so no logic bench, reset test, digital
flow or logic fault applies. ngspice has no periodic noise analysis, so the
noise under drive is not simulated (section 7). The extraction is
capacitance only. The rf feed's resistance is computed from the layout and
carried in the top level. The wiring resistance of every other core net is
not simulated, the via arrays of the R_t strings among them (about 5.5 % of
each string), because signoff's extraction with resistance gave unphysical
ground segments on this cell (listed in signoff/pending). The slope and
mismatch benches run only at the corners the specification names. The
power row is judged at typical, as the specification gives it. At fast_hot
the IP draws 29.4 mW (power bench, run B). The inductor of the match is
ideal with a series loss for Q = 15, because the kit has no inductor model.
