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

============== ========= ==========================================================
Pin            Direction Function
============== ========= ==========================================================
pad_p, pad_n   input     60 GHz input, 100 ohm differential, AC coupled by the match
iref           input     reference current, 150 uA from vcc
out_p, out_n   output    IF output into 100 ohm differential, idle near 0.26 V
vcc            supply    1.425 to 1.575 V
gnd            supply    ground and substrate
============== ========= ==========================================================

The drawn core also brings out x_sq, x_ref, e_sq and e_ref as test pins,
and its TIA loops are closed in the top level (tia_p to fb_p, tia_n to
fb_n).

3 Operating range
=================

The IP is specified over the range in the table below.

=========================== ======================== ===========================================
Quantity                    Range                    Note
=========================== ======================== ===========================================
Supply vcc                  1.425 to 1.575 V
Temperature                 0 to 85 C
Reference current iref      150 uA
LO and RF frequency         58 to 64 GHz             band of the S11 row
Input power per tone        -45 dBm to P1dB          square law, P1dB at least -23.7 dBm
Beat frequency              0.1 to 2 GHz             IF -3 dB bandwidth at least 3.3 GHz
Load                        100 ohm differential     with 50 fF a side
=========================== ======================== ===========================================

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
before the compact pair array and the DC feed. Later commits change no
circuit or bench. The drawn core is simulated from its extracted layout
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
bench's own sweeps (4 dB steps from -40 to -12 dBm), with each corner's
square-law line and P1dB marked, and the model's curves run from -45 to
-10 dBm in 1 dB steps beside them.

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
  per tone, with x_sq held still by a large capacitor, times the chain's
  low-frequency transimpedance;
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

10 Verification
===============

``make check`` runs the project's tests, the model tests in both
simulators, draws the core, and signs off both configurations. Four faults
are planted as patches on a copy and must each be caught, as listed in the
table below.

======================================================== ==========================
Fault                                                    Caught by
======================================================== ==========================
Replica bases drawn onto the rf_n track                  LVS of the core
One R_E unit of the out_p follower returned to vcc       conversion_gain row
Match series MIMs sized for the differential 21.9 fF     s11 row
Replica feed drawn and netlisted with four units         idle_offset row
======================================================== ==========================

With the third fault the model bench's k_sq falls from 13.83 to 11.13
1/V at typical, and the conversion gain at slow_hot falls to -14.83 dB
(``signoff sim`` of the model and beat benches on the patched copy of
commit 8a6db88, extracted core). The fourth fault feeds 150 uA in place of
37.5 uA into x_ref. It passes DRC and LVS, and the power bench's idle
offset moves from 1.1 to 124.0 mV at typical (103.6 to 127.4 mV over the
corners, patched copy of commit 8a6db88).

The crossing corners are recorded in doc/crossings.rst.

11 Not covered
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
