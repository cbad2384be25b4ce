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
emitter followers drive a 100 ohm differential load. The 60 GHz match is a
lumped LC network outside the drawn core.

The signal path is shown below.

::

   pad_p/pad_n      rf_p/rf_n             x_sq / x_ref           tia_p/tia_n       out_p/out_n
   100 ohm --> match ------> sqpair -------> tia -----------------> buffer --------> 100 ohm diff
   source     (L Q=15,       Q1,Q2 8+8 units main: Q5, Rc, Rf, Cf   Q7,Q8 12 units  + 50 fF/side
               MIM C)        R_t 24 ohm      replica: quarter copy  R_E to gnd
                             Q3,Q4 2+2 units
                                ^ vbias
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
Input power per tone        -45 dBm to P1dB          square law, P1dB at least -23.5 dBm
Beat frequency              0.1 to 2 GHz             IF -3 dB bandwidth at least 3.6 GHz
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
signoff/verity_beat.toml`` of commit 7f5149f (SIGNOFF PASS), called run A
in this document. The drawn core is simulated from its extracted layout
(capacitance only), and the match and buffer from their schematics, with the
rf feed's computed resistance in the top level. Minimum and maximum are
taken over the four corners, and typical is the typical corner. Input power
is -35 dBm per tone at 60 and 60.5 GHz unless stated.

============================== ======== ======== ======== ======== ==========================
Figure                         Min      Typical  Max      Unit     Bench figure
============================== ======== ======== ======== ======== ==========================
Conversion gain                -16.04   -9.62    -9.62    dB       beat.cg_db
Slope, -45 to -35 dBm          (typical only)    1.999    dB/dB    slope.slope_db_per_db
Input P1dB                     -23.54   -22.04   -19.03   dBm      p1db.p1db_dbm
Output power at P1dB           -22.63   -19.61   -16.50   dBm      p1db.pout_p1db_dbm
IF chain headroom              5.81     6.95     6.97     dB       p1db.headroom_db
Least Q5 current at P1dB       0.542    0.562    0.562    of idle  p1db.q5_min_ratio
IF -3 dB bandwidth             3.60     4.77     6.13     GHz      ifbw.bw_ghz
Beat droop, 2 GHz over 0.5 GHz -1.17    -0.69    -0.21    dB       ifbw.drop_2ghz_db
Transimpedance, x_sq to output 200.5    244.8    257.7    ohm      ifbw.zt_lf_ohm
S11, worst from 58 to 64 GHz   -10.42   -10.42   -7.50    dB       s11.s11_max_db
LO leak, no mismatch           -65.8    -62.6    -57.9    dBc      beat.lo_leak_dbc
Power at 1.5 V, 27 C           (typical only)    19.82    mW       power
TIA phase margin, worst loop   107.6    113.0    119.2    deg      stability.pm_deg
Start-up                       1        1        1                 startup.started
Output noise at 500 MHz        19.5     26.5     27.8     nV/rtHz  noise.out_noise_nv
============================== ======== ======== ======== ======== ==========================

The corner of each extreme is given in the next table.

============================== ================= =================
Figure                         Lowest at         Highest at
============================== ================= =================
Conversion gain                slow_hot          typical
Input P1dB                     slow_cold         slow_hot
IF chain headroom              slow_cold         fast_hot
IF -3 dB bandwidth             slow_cold         fast_hot
S11, worst in band             typical (-10.42)  fast_hot (-7.50)
Output noise at 500 MHz        slow_hot          slow_cold
============================== ================= =================

Matching is judged at slow_cold, 1.425 V, 0 C, over 200 fixed-seed mismatch
samples of run A (the kit's mismatch models, extracted core). Every
sample keeps each squaring VCE above 0.3 V and the untrimmed offset within
60 mV, as the table below shows.

================================= =========
Figure                            Value
================================= =========
Yield                             1.0
Output offset, mean               2.0 mV
Output offset, sigma              6.40 mV
Output offset, largest magnitude  15.6 mV
Least squaring VCE                0.838 V
================================= =========

The LO leak in the first table of this section is without mismatch. The
fundamental cancels at x_sq only as well as Q1 and Q2 match, so mismatch
sets the leak of a real part. ``make leak`` runs the beat bench at typical
over 32 fixed-seed mismatch samples of the extracted core and writes each
sample's leak to doc/lo_leak.csv. Its figures are given in the table below.
They are placeholders from ``make leak`` at commit 00e1d87, on the layout
before its redraw, and are to be replaced by the record of the final
layout.

================================= =========
Figure                            Value
================================= =========
LO leak, median                   -43.0 dBc
LO leak, worst                    -31.6 dBc
LO leak, best                     -60.7 dBc
Samples                           32
================================= =========

5 Overdrive behaviour
=====================

The IF output follows square law up to P1dB at every corner. Above it the
pair's DC rise, equal to the beat for equal tones, pushes the TIA output
towards its one-sided limit, and the beat folds back. The figure below is
made by ``make sweep`` from run A. The transistor curves are the p1db
bench's own sweeps (4 dB steps from -40 to -12 dBm), with each corner's
square-law line and P1dB marked, and the model's curves run from -45 to
-10 dBm in 1 dB steps beside them.

.. image:: if_output.png

Where the output peaks on transistors is given in the table below, on the
4 dB grid of the sweep. At typical and slow_cold the output falls beyond
its peak. At slow_hot and fast_hot it still rises at -12 dBm, the top of
the sweep.

=========== ========= ============= =========== ==================
Corner      P1dB      Input at peak Peak output Output at -12 dBm
=========== ========= ============= =========== ==================
typical     -22.0 dBm -16 dBm       -12.7 dBm   -20.3 dBm
slow_cold   -23.5 dBm -20 dBm       -17.1 dBm   -29.2 dBm
slow_hot    -19.0 dBm -12 dBm       -15.0 dBm   -15.0 dBm
fast_hot    -19.2 dBm -12 dBm       -11.2 dBm   -11.2 dBm
=========== ========= ============= =========== ==================

The model agrees with the transistors within 0.4 dB up to -20 dBm per tone
at every corner, and within 0.71 dB at -16 dBm. At -12 dBm the transistors
fold back further than the model's hard clip, which reads up to 6.7 dB
high (slow_cold). The model is used only up to P1dB (section 8).

6 IF response and input match
=============================

The IF response against beat frequency is shown below, made by ``make
ifresponse`` from run A. The model curve is the model at -35 dBm per tone
with the LO at 60 GHz and the RF tone moved. The transistor curve is the
model bench's AC run of the chain from a test current at x_sq to the
output, at the same corner. The one-pole model matches the chain at its
-3 dB point and reads up to 0.45 dB high near 2 GHz, where the chain falls
faster than one pole.

.. image:: if_response.png

Neither curve carries the match's response as the RF tone moves up to
64 GHz. The ifbw bench's beat droop in section 4 holds both.

The differential input reflection at the pads, against a 100 ohm
reference, is shown below, made by ``make s11curve`` (``signoff sim
signoff/verity_beat.toml s11`` at the four corners, extracted core). The
match and core in that run are those of run A.

.. image:: s11.png

7 Noise
=======

The IF output noise density with both tones off comes from a ``.noise`` run
at the idle operating point at every corner (noise bench, run A). ngspice
has no periodic noise analysis and its devices are silent in transient, so
the noise under drive, including the pair's noise folded by the LO, is not
simulated. These figures are an estimate.

=========== ============ ============ ============
Corner      100 MHz      500 MHz      2 GHz
=========== ============ ============ ============
typical     27.96        26.47        16.42
slow_cold   30.15        27.77        15.15
slow_hot    20.54        19.51        12.41
fast_hot    23.95        23.11        16.12
=========== ============ ============ ============

All values are in nV per root hertz, differential at out_p and out_n. The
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
run A.

=========== ======== ======= ======== ======== ============ ============ ==========
Corner      k_sq     x_c     pole     clip     CG model     CG transist. Error
            (1/V)    (V)     (GHz)    (mV)     (dB)         (dB)         (dB)
=========== ======== ======= ======== ======== ============ ============ ==========
typical     10.450   0.337   4.77     192.1    -9.672       -9.598       0.074
slow_cold   10.572   0.315   3.60     120.4    -9.615       -9.628       0.013
slow_hot    4.986    0.484   4.52     168.7    -16.075      -16.013      0.062
fast_hot    7.753    0.426   6.13     273.7    -12.225      -12.102      0.122
=========== ======== ======= ======== ======== ============ ============ ==========

The model_agreement row (error at most 1 dB) is met at every corner, with
0.122 dB at worst. The model is valid for 60 GHz tones with a beat from 0.1
to 4 GHz and for input power up to P1dB, where it holds the transistors
within 0.4 dB (section 5). Above P1dB its hard clip only approximates the
chain's softer compression. It carries no noise, no mismatch and no LO leak.

9 Layout
========

The drawn core holds the squaring pair, the replica, the bias mirror and the
TIA with its feedback resistors, made from the kit's npn13G2 cell and its
rppd, rsil and cmim PCells by layout/core.py. It is clean in DRC and LVS
and is extracted for every run. Its figures are listed in the table below,
from ``signoff run signoff/core.toml`` of commit 7f5149f (SIGNOFF PASS,
extracted layout). The rf feed resistance is computed from the drawn
geometry by ``make layout``.

================================= ======================
Figure                            Value
================================= ======================
Outline                           129.2 by 105.0 um
Area                              13,557 um2
Wiring capacitance                307 fF
Core IF bandwidth, worst          3.48 GHz at slow_cold
rf feed resistance, rf_p and rf_n 0.700 and 0.745 ohm
================================= ======================

.. image:: core_layout.png

The pair, the replica and Qr form one 4 by 6 common-centroid array with a
row of shorted dummies above and below, and Q5 and Q6 a 2 by 5 array with a
dummy at each end. The resistor rows are interleaved, R_t is tapped at the
array centre, and R_t, C_B and Qr's R_t return to one local ground bar,
apart from Q5's emitters. Each rf input reaches its bases on TopMetal1
spines. Extraction is capacitance only, so the feed's resistance is computed
from the drawn geometry and carried in the top level.

10 Verification
===============

``make check`` runs the project's tests, the model tests in both
simulators, draws the core, and signs off both configurations. Three faults
are planted as patches on a copy and must each be caught, as listed in the
table below.

====================================================== ==========================
Fault                                                  Caught by
====================================================== ==========================
Replica bases drawn onto the rf_n track                LVS of the core
One R_E unit of the out_p follower returned to vcc     conversion_gain row
Match series MIMs sized for the differential 19 fF     s11 row
====================================================== ==========================

With the third fault the model bench's k_sq falls from 10.45 to 7.06 1/V at
typical (pair beat current 3.41 to 2.31 uA at -40 dBm), and the conversion
gain at slow_hot falls to -18.48 dB (``signoff sim`` of the model and beat
benches on the patched copy of commit 7f5149f, extracted core).

11 Not covered
==============

The IP has no logic, clock or trim, so no logic bench, reset test, digital
flow or logic fault applies. ngspice has no periodic noise analysis, so the
noise under drive is not simulated (section 7). The extraction is
capacitance only. The rf feed's resistance is computed from the layout, and
the wiring resistance of every other core net is not simulated, because
signoff's extraction with resistance gave unphysical ground segments on
this cell (listed in signoff/pending). The slope and mismatch benches run
only at the corners the specification names. The inductor of the match is
ideal with a series loss for Q = 15, because the kit has no inductor model.
