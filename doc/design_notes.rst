.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=========================
verity-beat design notes
=========================

Each note gives a failure met while the circuit and its benches were built,
its cause and its fix. Figures are from the schematic (kit models, estimated
wire loads) unless a note says otherwise, and name the bench and corner that
gave them.

1 Source 3 dB low
=================

The first beat deck took the open-circuit amplitude from the 50 ohm of one
side in place of the 100 ohm differential source, so every tone was 3 dB
below its nominal power and the conversion gain read 3 dB low. The fixture (benches/source.inc)
now defines the open-circuit differential amplitude once, as sqrt(8 R P) with
R = 100 ohm, and every bench takes it from there.

2 Match left the pair capacitive
================================

With a 500 pH shunt inductor the pair's input capacitance was not resonated,
the pads saw a high impedance and the base swing was 6.3 mV per tone at
-38 dBm, a junction gain below 1. An AC run on the core alone (differential
test current at rf_p, rf_n; typical) gave an input admittance of
2.15 mS + j8.3 mS at 60 GHz: 465 ohm in parallel with 22 fF. The L-section was
then sized for that load with the inductor's loss included: 205 pH with
5.25 ohm for Q = 15 at 61 GHz, and 32.5 fF of MIM in series on each side.
The base swing rose to 14.4 mV per tone at -35 dBm, a gain of 1.81 over the
matched source (beat bench, typical, beat.gv), and S11 at 61 GHz to -24.6 dB
(s11 bench, typical).

3 TIA limits the input range
============================

The plan asked the TIA to stay linear until the squaring pair leaves square
law. With the pair's emitters at ground it did not. Alone, driven through the
match with its collectors held at 0.8 V, that pair departed by 1 dB only at
-16 dBm per tone at typical (expanding) and stayed within 1 dB up to -12 dBm
at slow_cold and slow_hot (pairlaw bench). The whole circuit departed at
-20.7 dBm at typical and -23.0 dBm at slow_cold, in a sudden collapse where
Q5 was cut off at the crest of the pair's current (1.3 % of its idle current
left at typical). The chain's own 1 dB point and the output at P1dB lay within
0.4 dB of each other, and if_headroom read -0.36 dB at typical, -0.09 dB at
slow_cold, -0.37 dB at slow_hot and +5.24 dB at fast_hot (signoff run,
schematic, before the fix). Lowering Rf, as the second review suggested,
moves gain and the chain's clip level together and keeps the order.

The fix makes the pair compress first. Its emitters now join at e_sq and
return through R_t = 10 ohm (rsil), and the replica and Qr get 4 R_t each,
which keeps the mirror ratio. The pair's IF current, its DC rise and the beat,
develops a voltage across R_t that feeds back on both junctions, while the
balanced 60 GHz drive cancels at e_sq and sees no degeneration. Alone, the
pair now departs by 1 dB at -16 dBm at typical and -20 dBm at slow_cold
(pairlaw bench). In the whole circuit if_headroom is +1.64 dB worst
(fast_hot) and P1dB -23.9 dBm worst (slow_cold). The cost is 1.5 to 1.8 dB of
conversion gain (-13.47 dB at slow_hot against -12.00 dB before), and the
slope falls from 2.003 to 1.954 dB/dB because the feedback already trims
the beat slightly at -45 dBm. All figures are from signoff run on the
schematic.

Q5 still drops to 13 to 39 % of its idle current at P1dB, against the half
that the plan's sizing rule asks (project row tia_crest_current, pending).
Notes 6 and 7 take this further. The p1db figures of this note were read
at a tolerance that placed P1dB too early, and R_t is now 24 ohm.

4 DC leaking into the beat
==========================

A correlation window one sample longer than two IF periods let the pair's
0.59 mA of idle current leak into the 500 MHz product, reading 0.29 uA of beat
with no RF at all (0.4 dB at -40 dBm). The figures are from a first sweep of
the pair alone at slow_cold, on the schematic before R_t was added, with the
correlation done in ngspice's control language; that deck became the pairlaw
bench. tools/ifmeas.py now integrates over
exactly whole periods with both ends interpolated, and its tests include a
tone on a large DC offset.

5 Step ceiling
==============

The beat bench takes a 0.25 ps step ceiling. Halving it to 0.125 ps moved
cg_db from -4.8435 dB to -4.8268 dB at typical (0.017 dB, under the 0.05 dB
allowed), with the beat deck rerun by hand from its signoff run folder and
read by tools/ifmeas.py. Under the same halving the ifbw bench's beats
moved by 0.025 dB at fast_hot. All these runs are on the schematic before
R_t was added.

6 Q5 current at P1dB
====================

The project row tia_crest_current asks that Q5 keep half its idle current
at the crest of the pair's current at the input P1dB. With R_t = 10 ohm it
kept 13 to 39 % (note 3). Q5 loses (1 + Rf/Rc) times every uA that the pair
draws above idle, and a larger R_t makes the pair compress earlier, at a
smaller crest current, for a cost in conversion gain. Rc and Rf move the
loss only through Rc + Rf against the swing across Rc, so they were left as
they are. Four values of R_t were tried with the p1db bench at the corners
named in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 42 36

   * - Attempt
     - R_t
     - Figures
     - Result
   * - 1
     - 20 ohm
     - q5_min_ratio 0.74 (typical), 0.77 (slow_cold), 0.70 (fast_hot);
       P1dB -28.14 dBm at slow_cold; conversion gain -14.60 dB at
       slow_hot (beat bench). Schematic.
     - Rejected for P1dB, below the specification's -28 dBm. These
       figures came from the p1db bench before note 7 and are wrong.
   * - 2
     - 16 ohm
     - First 0.53 to 0.70 with P1dB -27.24 dBm at slow_cold. With the
       corrected bench of note 7, 0.40 at fast_hot and 0.45 at slow_cold,
       P1dB -18.61 and -23.97 dBm. Schematic.
     - Missed at fast_hot and slow_cold.
   * - 3
     - 20 ohm
     - 0.547 (typical), 0.520 (slow_cold), 0.526 (slow_hot), 0.543
       (fast_hot) on the schematic with the wire-load estimates. On the
       extracted core 0.489, 0.484, 0.468 and 0.446, with conversion gain
       -15.17 dB at slow_hot.
     - Met on the schematic, missed on the extracted core.
   * - 4
     - 24 ohm
     - 0.559 (typical), 0.534 (slow_cold), 0.536 (slow_hot), 0.548
       (fast_hot); P1dB -22.24, -23.80, -19.19, -19.26 dBm; if_headroom
       6.99, 5.80, 6.18, 7.11 dB; conversion gain -15.60 dB at slow_hot.
       Extracted core.
     - Met at every corner. R_t is 24 ohm.

Attempt 3 repeats the value of attempt 1 on the corrected bench, where P1dB
lies about 4 dB higher. Extraction takes about 0.1 off the ratio at
fast_hot (0.550 on the schematic without wire-load estimates, 0.446
extracted, both with R_t = 20 ohm), so the last step was sized on the
extracted core. The schematic figures come from
``signoff sim signoff/verity_beat.toml p1db --schematic`` at each corner and
those of attempt 4 from ``signoff run signoff/verity_beat.toml``. The four
steps cost 2.1 dB of conversion gain at slow_hot against R_t = 10 ohm
(-13.47 dB on the schematic, -15.60 dB extracted, of which about 0.5 dB is
extraction).

7 P1dB read early by the simulator's tolerance
==============================================

At reltol = 1e-4 the weak -40 dBm point that anchors the square-law line
moved with the step ceiling. At slow_cold it read -51.35 dBm at a 1 ps
ceiling and -50.93 dBm at 0.125 ps, and P1dB followed from -23.3 to about
-24.9 dBm. The Newton tolerance adds up over the 60 GHz steps. Where the
pair compresses slowly, as with R_t, a few tenths of a dB at the anchor
move the 1 dB point by several dB. The p1db bench now runs its own decks at
reltol = 1e-5 with a 0.5 ps ceiling. Halving the ceiling then moves P1dB by
0.024 dB at slow_cold and 0.016 dB at slow_hot, and the output at P1dB and
the headroom by at most 0.041 dB. These runs were made on the schematic with
R_t = 10 ohm, through a copy of the bench with its step settings changed.

The beat and slope benches stay at reltol = 1e-4 and a 0.25 ps ceiling.
Halving their step moved the conversion gain by 0.017 dB (note 5), and
their figures are not read against a line through a weak point.

8 P1dB bench run time
=====================

The p1db bench took 811 s at slow_hot, the whole critical path of CI. Its
coarse sweep now takes 4 dB steps from -40 to -12 dBm and its chain test
4 dB steps, each refined by four bisections, with a 20 ps ceiling on the
chain runs. Q5's current is read from core ports, (vcc - tia_p)/Rc less the
current that a 0 V source at the fb_p port carries into Rf and Cf, with Rc
measured on kit units in the same deck. The table below gives one run
before and one after at each corner, on the schematic with R_t = 10 ohm,
before the change of note 7 (``signoff sim ... p1db --corner``, CPU time
from /usr/bin/time).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - p1db_dbm
     - headroom_db
     - CPU time
   * - slow_cold
     - before
     - -23.898
     - 3.353
     - 279 s
   * - slow_cold
     - after
     - -23.898
     - 3.344
     - 130 s
   * - slow_hot
     - before
     - -19.510
     - 4.437
     - 421 s
   * - slow_hot
     - after
     - -19.512
     - 4.432
     - 187 s

Both figures moved by less than 0.01 dB. The later change of note 7 costs
little time (124 s and 171 s).

9 Match detuned by the drawn rf wiring
======================================

The first drawn core ran every rf input along eight Metal3 row tracks beside
the other input and under the e_sq bus. Extracted, each input carried about
23 fF, against the 3 fF a side of the wire-load estimate, and the matched
input came out at 34.6 fF differential against 20.5 fF on the schematic
(yin bench, typical). With the match sized for the schematic, the beat bench
gave -11.08 dB at typical and S11 -2.76 dB. A still earlier cut, with the
two inputs side by side, gave -24.4 dB.

The second drawn core took the rf inputs to their bases on minimum-width
Metal4 spines between the pair columns, fed on Metal5 between the emitter
buses, with 17.3 fF each. The match was then re-centred on the extracted core's input
at 61 GHz, typical (yin bench: 2.18 mS in parallel with 30.3 fF), with the
same topology and Q = 15: 159.4 pH with 4.07 ohm, and 36.3 fF of MIM a side
(was 205 pH, 5.25 ohm and 32.5 fF). The values solve for 100 ohm at
61 GHz with the inductor's loss included. The feed was later redrawn for
its resistance and the match re-centred twice more (notes 11 and 12).

10 LO leak from unequal coupling
================================

The first drawn core leaked the LO to the output at -39 dBc, against
-97 dBc on the schematic (beat bench, lo_leak_dbc, typical). The fundamental
cancels at x_sq only while both inputs couple to it and to the replica's
nets alike. The first cut coupled rf_p to x_sq with 1.58 fF and rf_n with
1.34 fF, and a later one ran rf_p along the e_ref bus and rf_n along e_r
(-48 to -55 dBc). The two feeds now change sides between the replica and
the right pair columns, and the leak fell to -67 dBc on the extracted
core. The TopMetal1 feed of note 11 couples the inputs less evenly, and
the leak is now -62.6 dBc at typical. No row covers it. These figures are
without mismatch. With mismatch the pair's matching, not the drawing, sets
the leak: ``make leak`` over 32 samples at typical gave a median of
-43.0 dBc on this core and -42.7 dBc on the compact array of note 16.

11 Resistance of the rf feed
============================

Extraction is capacitance only, so no simulation saw the resistance of the
minimum-width rf feed of note 9. Computed from the drawn geometry with the
kit's typical sheet and via resistances, each input's feed had an effective
series resistance of about 22 ohm. At 60 GHz that resistance sits in series
with the bases' capacitance inside the input tank. A resistor at each core
input, on the extracted core at typical, cost 1.5 dB of conversion gain at
2 ohm, 3.5 dB at 5 ohm and 11.1 dB at 20 ohm (beat bench), about 0.7 dB an
ohm. The figures of the narrow feed were therefore about 15 dB better than
the layout.

signoff's extraction with wiring resistance (parasitics = "rc") was tried
on the same core. It put segments of 145 kohm to 4.3 Mohm into the ground
net and 189 ohm into one branch of x_sq, which no metal on this cell can
have, and is not used (signoff/pending, core_wire_resistance).

Each input now reaches its bases on 1.64 um TopMetal1 spines, one per gap
and input, with via arrays down to every base. layout/core.py computes the
effective resistance from the geometry, with every base drawing an eighth
of the input's current, as the sum over segments and via stacks of their
resistance times the square of the share of current they carry: 0.700 ohm
for rf_p and 0.745 ohm for rf_n. The top level carries these values as an
estimated wire load between the match and each core input, and
tests/test_layout.py holds them to the layout's figures. The feed is
balanced against its capacitance: a first TopMetal1 feed of 0.29 ohm
carried 57 fF an input, 12.5 fF of it to the other input, and cost more
than it saved. The one drawn now carries 39.6 fF an input, 7.4 fF between
the inputs, and leaks the LO at -62 dBc at typical (beat bench).

12 Base feed resistors against S11
==================================

With the core's input capacitance at 44 fF differential, the match's
inductor of Q = 15 takes about a third of the input power, and the 400 ohm
base feed resistors R_B took more of it than the junctions did. The beat
bench then gave -17.24 dB at slow_hot, below the specification's -17 dB.
R_B was raised with the match re-centred each time, and the table below
gives the results on the extracted core (beat and s11 benches).

.. list-table::
   :header-rows: 1

   * - R_B a side
     - Match centre
     - Conversion gain, slow_hot
     - Worst S11
   * - 400 ohm
     - 61 GHz
     - -17.24 dB
     - -8.15 dB, fast_hot
   * - 520 ohm
     - 61 GHz
     - -16.69 dB
     - -7.48 dB, fast_hot
   * - 640 ohm
     - 60.5 GHz
     - -16.33 dB
     - -7.95 dB, fast_hot
   * - 800 ohm
     - 60.5 GHz
     - -16.04 dB
     - -7.50 dB, fast_hot

R_B is 800 ohm a side (rppd units of 2 by 12.05 um), which leaves about
1 dB of margin on conversion gain and 1.5 dB on S11. The match is centred
at 60.5 GHz because fast_hot is worst at 58 GHz and the slow corners at
64 GHz: 121.0 pH with 3.09 ohm, and 37.9 fF of MIM a side.


13 Cost of the drawn core
=========================

The same circuit on the schematic, with a match centred on its own input
(212.4 pH with 5.43 ohm and 29.5 fF a side, at 60.5 GHz) and no feed
resistance, gives -13.39 dB at slow_hot and -6.44 dB at typical
(``signoff sim signoff/verity_beat.toml beat --schematic``). The drawn core
gives -16.04 and -9.62 dB (signoff run), so the layout costs 2.65 dB at
slow_hot, against the 1 dB the plan expected and above the 2.5 dB at which
the plan asks for the cause. The match is centred (S11 -26 dB at 61 GHz,
typical). The cost is the rf feed. Its capacitance raises the core's
differential input from 21.2 to 44.7 fF, so the match's inductor, at
Q = 15, takes a larger share of the input power, and its resistance of
0.7 ohm costs about 0.5 dB more (note 11). A shorter feed needs a tighter
pair array, which the present floorplan does not allow.

14 Bench faults
===============

The startup bench printed settle_ns = -1 at every corner. It took the time
at which the nodes entered their band, and they do so at 99 ns, before the
100 ns ramp ends. settle_ns now counts from the ramp's end and reads 0 at
every corner (signoff run, extracted core). Its watch on vbias, a net
inside the core, became the iref port.

The mismatch bench read each squaring VCE from collector to ground, though
R_t lifts the emitters, and probed Q1's units by name, which the extracted
core does not keep. It now reads x_sq - e_sq and x_ref - e_ref at core test
ports, and i0_ua is half of v(e_sq) over R_t, with R_t measured on kit units
in the same deck.

Q5's current taken as (vcc - tia_p)/Rc - (tia_p - x_sq)/Rf left out Cf's
current, 0.1 to 0.2 mA at the crest, and read the least current over idle
about 0.04 high (0.317 against 0.281 from the device probe at slow_cold, on
the schematic with R_t = 10 ohm). The p1db bench now reads the feedback
current at the fb_p port through a 0 V source in its own top level.

Raising R_t left the mismatch bench's own R_t units at the old length, so
i0_ua would have read twice the current. tests/test_bench_units.py holds every
bench's test resistors to the units in cells/. Each longer R_t unit also
lengthened the e_sq bus, and its width was widened each time to hold the
1:4 ratio that tests/test_layout.py checks.

15 Planted fault for the model bench
====================================

The first fault aimed at the IF pole set Nx=8 on every follower instance,
so each side had 96 emitter units on tia_p and tia_n. The IF bandwidth only
fell to 4.38 GHz at typical (``signoff sim`` of ifbw on the patched copy,
extracted core), far above the 2 GHz row. The follower's base-emitter
capacitance is bootstrapped by the emitter, so the extra units add little
more than their collector-base capacitance. A slip in Cf or Rf cannot serve
either, because verity_beat.toml simulates the core from its GDS and a
patch to cells/tia.sp reaches no bench there.

The fault kept sizes the match's series MIMs for the differential 19 fF in
place of 37.9 fF a side. At typical the model bench's k_sq falls from 10.45
to 7.06 1/V, S11 rises to -2.87 dB at typical and -4.23 dB at slow_hot, and
conversion gain falls to -18.48 dB at slow_hot (``signoff sim`` of s11, beat
and model on the patched copy of commit 7f5149f, extracted core). The s11
row, the shortest that catches it, is named in the [[fault]] entry.

16 Compact pair array
=====================

The drawn core of notes 9 to 13 placed the replica and Qr between the pair
columns, so each rf input ran past them to reach its eight bases and
carried 39.6 fF of wiring. The pair now sits alone in a 4 by 4
common-centroid array, with the replica and Qr in a 2 by 4 block beside it
in the same rows, and the inputs enter from opposite sides (rf_p from
below, rf_n from above), each in its own gaps between the columns. The
figures below are from the extracted core at typical (``make rf-feed`` for
the wiring, ``signoff sim signoff/verity_beat.toml beat`` for the leak).

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - Cut
     - Wiring an input
     - Result
   * - Replica and Qr moved out, spines as before
     - 33.6 and 33.2 fF
     - Both inputs still shared each gap. One input a gap.
   * - Pair rows A B B A with spines along the rows
     - 22.2 and 21.9 fF
     - rf_p's rows sat beside the dummies and rf_n's between pair rows,
       0.76 against 1.20 fF to x_sq, and the LO leaked at -35.3 dBc.
       Dropped.
   * - One input a gap, e_sq bus between rows 2 and 3
     - 4.56 and 3.86 fF to e_sq
     - rf_p crossed the bus with two spines and rf_n with one, leak
       -43.7 dBc. The bus moved between rows 3 and 4.
   * - Totals 26.47 and 25.25 fF
     - 4.7 % apart
     - Leak -45.6 dBc. The fundamental cancels only under equal base
       drive, so the leak follows the imbalance in total capacitance.
       rf_n's bar widened.
   * - rf_n's middle spine widened to 2.3 um, its bar narrowed
     - 26.35 and 26.36 fF
     - 0.574 and 0.584 ohm computed, leak -76.1 dBc at typical and
       -74.3 dBc at slow_hot. Kept.

Each input now carries 16.98 and 17.11 fF to gnd, 4.3 fF to e_sq,
3.11 fF to the other input and 0.9 fF to x_sq, against 18.2, 10.5, 7.4
and 1.27 fF before. The core's differential input at typical fell from
44.7 to 35.95 fF at 61 GHz (yin bench), and its area is unchanged. The
leak figures are without mismatch (note 10).

17 Base feed resistors and the match for S11 margin
===================================================

The worst S11 over the band sits at 58 GHz at fast_hot and at 64 GHz at
the slow corners. The series MIM of the match moves by 10 % between the
capacitor corners in the same sense as the core's own input capacitance,
so the resonance spreads by about 2.5 GHz over the corners, and a match
centred at one frequency cannot hold -9 dB at both band edges. The input
admittance from the yin bench at each corner, with the feed's resistance,
the inductor's loss and the MIM's corner scaling, reproduces the s11
bench within 0.1 dB (checked on the match of note 12: -7.47 against
-7.50 dB). That calculation was used to choose L and the series MIM for
the least worst S11 over the four corners, and then to trade R_B. The
figures below are for the compact array of note 16, predicted by it and
then run with the s11 and beat benches on the extracted core.

.. list-table::
   :header-rows: 1

   * - R_B a side
     - Match
     - Worst S11
     - Conversion gain, slow_hot
   * - 800 ohm
     - best for S11
     - -8.86 dB (predicted)
     - not run
   * - 640 ohm
     - 142 pH, 45.3 fF
     - -8.96 dB, fast_hot (s11 bench)
     - not run
   * - 600 ohm
     - 143 pH, 43.75 fF
     - -9.17 dB, fast_hot (s11 bench)
     - -15.54 dB (beat bench)

R_B is 600 ohm a side. At 800 ohm no match reaches -9 dB. The gain at
slow_hot is 0.5 dB above the old core's -16.04 dB, before the DC feed.

18 DC feed into the TIA input
=============================

The pair's idle current 2 I0 flowed through Rf and set the output level
(2 I0 Rf), so Rf could not grow without lifting tia_p into the swing that
Q5 needs at the crest of the pair's current. A mirror of iref (cells/feed.sp)
now feeds 150 uA into x_sq and 37.5 uA into x_ref. Qf, 4 units at Qr's
density with 4 R_t, draws iref from a diode of four thick-oxide PMOS units,
and the mirror's units (12.5/0.4 um, each with a 5.3 kohm rppd source
resistor and 0.2 V across it) feed x_sq with four units and x_ref with one.
The figures below are from ``signoff sim ... --schematic`` at the corners
named, before and after the feed, with the match of the earlier drawn core
(note 12), so the schematic figures are low in absolute terms and are
compared with each other only.

Three failures shaped it:

* Mirror headroom. The hv PMOS needs 0.92 to 1.16 V of VSG at slow_cold at
  practical densities, which leaves Qf's collector, the mirror gate, at
  0.18 to 0.19 V. A denser diode for a 375 uA feed put it at 0.10 V, where
  Qf saturates (143.7 uA against 148.0 uA at 0.2 V). The units run at
  3 uA/um with the kit's shortest L, and no cascode.
* More feed did not buy crest current. The review of the plan expected Q5
  to keep its margin at P1dB with the feed about 0.1 mA past the point
  that holds tia_p. With Rf 1.26 times, q5_min_ratio at slow_cold moved only
  from 0.565 to 0.575 as the feed rose from 150 to 300 uA, and fell to
  0.556 at 340 uA with Qf saturating. More feed raises Q5's idle current,
  but the followers then expand more (+0.41 against +0.24 dB from tia to
  out at 300 uA of test current, slow_cold), so P1dB moves out and the
  pair's crest grows with it. Rf is 1.2 times (479 ohm) with the least feed,
  150 uA: -19.44 dB at slow_hot against -20.96 dB before (+1.52 dB), and
  q5_min_ratio 0.579 at slow_cold and 0.566 at slow_hot.
* IF bandwidth. With Cf scaled as 1/Rf (33.4 fF at 1.26 times), the
  feed's drains on x_sq took the slow_cold bandwidth from 3.81 to 3.24 GHz.
  Cf is 28 fF with Rf 1.2 times, 3.77 GHz, with the phase margin at least
  120 deg.

R_E was re-sized for the output's lower idle level (0.24 against 0.26 V at 1.2 times Rf, and 0.255 V with the final Rc and Rf of the next paragraph).
Offset sigma at slow_cold is 6.77 mV over 200 samples on the schematic
(6.75 mV over 40 before), so the feed's units add little. The idle output
noise at 500 MHz rose from 27.2 to 32.6 nV/rtHz at typical, by the same
1.56 dB as the gain there. With the feed replaced by ideal sources it read
32.62 nV/rtHz, so the feed's own noise is negligible and the rise is the
larger transimpedance acting on the sources already there, chiefly the
replica's base feed resistors.

On the extracted core with the feed drawn (note 19), Rf at 1.2 times gave
-13.96 dB at slow_hot, 0.04 dB inside the -14 dB goal, with q5_min_ratio
0.502 at slow_hot (``signoff sim`` of beat and p1db, extracted core). Rf
could grow only if Q5 idled at more current. Rc was lowered from 82 to
75 ohm (two rppd units of 4 by 2.05 um) and Rf raised to 500 ohm (2 by
7.47 um), which gave -13.60 dB at slow_hot and q5_min_ratio 0.501, 0.511
and 0.512 at slow_hot, slow_cold and fast_hot, for 1.6 mW more at typical
(22.30 mW). These are the sizes of run B.

19 Feed block in the core, and via resistance of the R_t strings
================================================================

The feed block (layout/feed.py) is placed above the pair array beside the
x_sq and x_ref trunks. The failures met while drawing it into the core are
listed below, with computed resistances at the kit's typical sheet and via
values.

* The block did not fit the 43 by 40 um left above the array
  (59.6 by 42.3 um). The gate filter MIM now sits over the source
  resistors, on Metal5 and TopMetal1 only, and the block is 38.0 by
  42.3 um. The core grew by 5.7 um in height.
* The cmim PCell at the new Cf size (2.12 um) draws a 1.26 um TopMetal1
  plate, below the 1.64 um minimum (TM1.a, 14 errors). The leads now cover
  each plate whole.
* The feed's ground bar stopped short of the core's ground and met it only
  by chance, which LVS of a patched copy showed as a ground reached only
  through the substrate. The bar now runs to the track end.
* The first ground return ran down the dummy trunk at a computed 39 ohm,
  27 ohm of it single vias, about 15 % of Qf's current. It now returns on
  its own 3 um Metal5 strap to the C_B plate, Qr's local ground, at
  2.19 ohm (about 0.8 %), kept off Q5's ground strap.
* The replica's and Qr's emitter lines joined their buses through one Via4
  cut each, 4.5 ohm for two lines against 96 ohm of 4 R_t (4.7 %), while
  the pair's e_sq climbs through 78 cuts (0.48 % of 24 ohm). The joins are
  now 2 by 5 arrays, 0.45 ohm (0.47 %), the same share as the pair's.
* Both ends of every R_t string climbed from Metal1 to Metal5 through one
  cut a level, about 72 ohm a string at 9 ohm a cut. The e_sq return was
  in effect about 96 ohm in place of 24 ohm in every drawn core before this
  one, and no simulation showed it, because the extraction is capacitance
  only. The terminals now climb through via arrays sized for the same
  share of each string (1.2 ohm for e_sq, 4.8 ohm for e_ref and e_r), so
  every string sits about 5.5 % above its drawn value and the 1:4 ratio
  holds. That 5.5 % is still not simulated (signoff/pending,
  core_wire_resistance). tests/test_layout.py holds every join under 1 %
  of its string and at an equal share.

The feed adds 10.3 fF of wiring to x_sq (63.2 fF) and 6.6 fF to x_ref
(38.1 fF), most of it the two feed tracks running side by side into the
trunks (3.0 fF between them), read from the extracted core by
``make rf-feed``.

20 Q5's crest current at a crossing
===================================

The p1db bench at the four crossings (doc/crossings.rst) left Q5 with 0.452
of its idle current at P1dB at fast_hot_low_vcc (ff, 1.425 V, 85 C),
against the half that the project row tia_crest_current asks and 0.512 at
the locked fast_hot corner. The fast transistors at 85 C give the lowest
VBE and so the lowest x_sq and tia_p, but the low supply takes 0.15 V from
the swing across Rc that Q5 gives up at the crest. The core of commit
7f5149f gave 0.487 at the same crossing, so the case is older than the DC
feed, which costs a further 0.035 with its larger Rf. Every locked row is
met there and if_headroom keeps 5.09 dB. Mending it means more swing
across Rc at the low supply, so more current in Q5 or less Rf, both of
which the power and conversion gain margins at the locked corners now
bound. The case is listed in signoff/pending with its figure.

21 Main job on a fresh clone
============================

On a fresh clone ``make``, the main job, found no build/layout/core.gds,
because the beat target did not draw the core first, and every row read
'not measured'. Its ``| tee`` also dropped signoff's exit status, so make
failed only at the grep after it. ``make pairlaw`` had the same gap, and
nothing outside CI installed the Python packages that the tests import.
Every target that simulates the core now depends on the layout target, the
beat target keeps signoff's status, and tools/setup.sh installs what the
benches and tests need. .ci/run calls it and runs the main job before
``make check``, so CI shows that the main job works.

22 Two LNA stages short of gain when hot
========================================

A first LNA of two cascode stages gave 26.9 dB of gain at 61 GHz at
typical but 16.8 dB at slow_hot (LNA alone between 50 ohm ports, schematic),
against the 22 dB that the receiver's conversion gain needs there. Each
stage lost about 3 dB between the two corners: gm = Ic/VT falls 19 % from
27 to 85 C at a constant current, the reference diode's emitter resistor
makes the mirror's ratio exp(Iref R/VT) fall another 13 to 15 %, and the
slow HBTs lose fT. A third cascode stage was added.

23 Cascode's lower device near saturation
=========================================

The first cascode bias was a divider from vcc behind a 10 um thick-oxide
PMOS switch. The switch, about 1 kohm, dropped 0.15 V and left the lower
devices at a VCE of 0.23 V, and a divider follows vcc rather than VBE. The
switch is now 40 um wide and the divider's lower leg is a resistor above a
diode-connected npn13G2, so the cascode emitters idle near 0.5 V at every
corner and the upper devices near 1.0 V.

24 LNA stability at low frequency
=================================

A series MIM at the output into a lossless shunt inductor made S22 of the
LNA almost exactly 1 at 1 GHz, and mu read 1.0003 there. A 2 kohm rppd from
lna_out to ground holds its DC level and lifts mu to 1.05 for less than
0.1 dB of gain (lna bench, every corner).

25 LNA output match
===================

With a 150 fF output MIM, S22 of the LNA was -1.6 dB. The last stage's
collector is near 600 ohm, so the series MIM that matches it to 50 ohm is
20 to 35 fF. It is now 33 fF, and a parallel rppd on the last load holds
the match over the corners.

26 Balun balance into the converter
===================================

The lattice balun holds 0.9 dB and 7 degrees of balance into 50 ohm a side
at typical, but into the converter's input the balance fell to 3.1 dB and
11 degrees at typical and 7.4 dB and 34 degrees at fast_hot (balun bench,
``signoff sim`` at commit bfcac6f, core extracted in the converter's input).
The converter's common-mode input is a high capacitive impedance (about
-j114 ohm a side), so the lattice, which balances only into equal loads to
ground, sees none. The shunt inductor was raised from 184 to 249 pH, which
brought the phase error into the converter from 19.6 to 11.1 degrees at
typical and from 57.6 to 34.4 degrees at fast_hot. The loss into the
converter stays at 1.4 dB or less, and the common-mode part at the pads
gives no beat at the IF that the rows would miss, because the receiver's
gain is measured through it.

27 Header against Q5's crest current
====================================

Every millivolt that the supply header drops comes off Q5's idle current
through Rc, and tia_crest_current had 0.001 of margin. At slow_hot the p1db
bench (core extracted, on copies of the tree with the header resized) gave
q5_min_ratio 0.4983 with a 13 mm header, 0.4996 with 26 mm and
0.5001 with 40 mm, which is kept (2.5 mV at slow_hot). A first reading of
the 13 mm header gave 0.5028, because the p1db bench took Rc's current from
vcc, which now counts the header's drop as Q5's current. It reads vcc_core,
the core's own supply port, instead. The first 26 and 40 mm trials read
the same as 13 mm, because the p1db command bench includes cells/pdctl.sp
from the project's tree and not from the trial's configuration, so they
were rerun from copies of the tree. The header's 40 mm of thick-oxide
PMOS carries about 90 pF of gate, driven by a chain of four inverters, so
the followers' foot switches close 3.9 ns after pd falls and the header
10 ns later.

28 Wake bench run time
======================

The first wake bench on the receiver took 9.3 minutes a corner (a 20 ps
ceiling with the tones off and two IF periods read). A 100 ps ceiling with
the tones off and one IF period read brought it to 4.8 minutes at typical,
and starting the tones 197 ns after pd falls, one nanosecond before the
window, and trtol=3 in place of 1 to about 3 minutes. The wake error does
not move with either, because the waking and the awake copies see the same
tones at the same time (pdwake bench, typical).

29 LNA gain spread over temperature
===================================

The three-stage LNA, fed from a constant iref_lna, gave 37.2 dB at 61 GHz
at typical and 25.2 dB at slow_hot (lna bench, extracted core in the
load). The receiver's rows are judged at -55 dBm per tone, and at typical
and slow_cold the receiver already left square law below that (-58.7 and
-59.2 dBm, lnap1db bench), so it ran compressed at its own operating level
while slow_hot needed all of its gain. Three stages multiply every
per-stage loss: gm = Ic/VT falls 19 % from 27 to 85 C at a constant
current, and the reference's emitter resistor makes the mirror's ratio
exp(Iref R/VT) fall another 13 to 15 %.

iref_lna is now specified proportional to absolute temperature, 150 uA at
27 C, as a link chip's bias generator gives one. Iref R/VT then holds, so
the ratio holds and each stage's current rises with T, which holds gm.
That alone brought the spread from 12 to 8 dB. The parallel load resistors
of stages 1 and 2 became rsil of about 680 ohm, whose +3100 ppm/K lifts
the hot corners where the HBTs lose fT, and the tuned inductors were
scaled by 0.95 to move the peak about 1.5 GHz up. Three attempts at the
loads were recorded (rppd loads cut to 5 um: G_net 31.0 and 23.5 dB at
typical and slow_hot; with the inductors scaled: 22.4 dB at slow_hot, too
low; rsil loads with the inductors scaled, kept: 29.8 and 23.3 dB). The
remaining 6.8 dB of spread is the slow HBTs' fT at 85 C, not the bias
(slow_hot against fast_hot is 6.8 dB at one temperature), so it would take
gain set by feedback in stages 2 and 3 to shrink further. The receiver now
leaves square law at -52.1 dBm per tone at typical, 2.9 dB above its
operating level.

30 LNA compression bench run time
=================================

The first two-tone bench was estimated at 23 minutes a corner: twelve
one-tone levels of 1.5 ns and a 2 dB grid of two-tone levels, all at a
0.25 ps ceiling. Smaller base-feed time constants (0.3 pF bypasses and
lower feed resistors) let 0.6 ns one-tone runs settle, the two-tone runs
take a 0.5 ps ceiling (0.03 dB on the departure and 2 mV on the largest
VCE against 0.25 ps at typical), and each search starts from an estimate
with one bracket round it. Three one-tone and about five two-tone runs
remain, 5 to 8.6 minutes a corner with two corners running at once, which
is still over the few minutes a corner that CI's wall time asks. A 0.5 ps
ceiling on the one-tone runs stopped with 'timestep too small' at the end
time and was not kept.

31 CI wall time with the receiver
=================================

The first ``make check`` with the receiver's benches and the switches took
30 minutes 4 seconds on 8 cores (194 CPU minutes), against 836 s before,
so CI missed its 30-minute aim. The new benches take about 55 CPU minutes
(lnap1db 21, rx 12, pdwake 11), the thick-oxide MOS of the switches add
10 to 15 % to every step of the converter's benches (beat bench at
typical, three runs at once with and without them), and the planted buffer
fault reran the beat bench at every corner for 296 s after the rows. The
buffer fault is now caught by the idle_offset row of the power bench,
which reads 246 to 308 mV of offset on the patched copy, and the lnap1db
bench no longer searches for the LNA's own two-tone 1 dB point. It reads
the LNA's two-tone compression at the receiver's departure instead, 0.018
dB at typical and 0.012 dB at fast_hot, which shows that the converter,
not the LNA, leaves square law first. That bench's one-tone P1dB and largest
VCE did not move, and the departure at slow_hot moved from -43.65 to
-43.91 dBm, interpolated between other runs. The clean-clone CI run of
commit e2ae0cf then spent 1371 s in ``make check``.

32 Bench wiring after the switches and the receiver
===================================================

The buffer's new enable port and the core's move behind the header broke
every deck that wires them by hand. The stability and corebw benches and
the p1db and model command benches were rewired with the switch cell in
place, but the yin design bench, which no row reads, still wired the old
ports and would have stopped at its next run. It now holds the header, the
foot switches and pd held low as the others do (checked by a run at
typical, not part of CI).

The rx bench's first noise runs stopped with 'no data saved for Noise
analysis', because the deck's .save list, kept short for the transient,
left the noise analysis nothing to save. A ``save all`` before the noise
runs mends it. Its next runs read no onoise_spectrum, because after each
noise run the current plot is the integrated one, so the deck steps back
one plot before it writes the spectrum.

33 p1db and model bench run time
================================

The p1db and model benches were the two longest of CI, 548 to 660 s and
390 to 539 s a corner in the clean-clone run of commit e2ae0cf. Each of
their runs is a transient of the whole circuit, or of the held pair, at a
0.5 ps ceiling and reltol 1e-5, and a 2.5 ns run of the whole circuit took
29 to 45 s at slow_hot.

The p1db bench swept eight powers from -40 to -12 dBm, bisected the 4 dB
bracket four times, ran Q5 at P1dB and searched the IF chain's compression
in the same way. Four bisections of a 4 dB grid end in a cell of the
0.25 dB lattice from -40 dBm, and P1dB is the straight line across the
cell whose ends hold the 1 dB departure. The bench now runs -40 and
-24 dBm and then probes that lattice next to the crossing predicted from
the logarithm of the departure, which is nearly linear in the input close
to P1dB. It closed the same cell with two probes at every corner, so no
figure moved, and the Q5 run at P1dB is kept as it was. The chain search
does the same from an 8 dB grid of test currents, with two or three
probes. A search bisects once only bisection can still close its cell
within its eight probes, and fails if none closes.

Where the lower end of a bracket does not depart, the prediction runs from
its upper end at a fixed rise, 0.11 decades a dB for the IF. The chain
expands slightly and then clips hard at its knee. Its search at fast_hot
took seven probes with the line through the points above the bracket
(commit 36b178e) and eight with 0.11 (commit 95ecd06), so it takes 0.2
decades a dB, about the rise from 398 to 631 uA at slow_hot (0.21).

The runs above P1dB are gone, so the bench no longer sees the fold-back
and prints foldback_dbm only where its own runs fall. The fold-back record
is the sweep of run B in the datasheet, section 5, and ``make sweep`` now
plots the bench's runs at -40 and -24 dBm and next to P1dB.

The model bench read the held pair and the whole circuit over two beat
periods after 2 ns. Read over one period after 0.5 ns, as the p1db bench
reads, the pair's beat at -40 dBm fell by 0.02 to 0.075 dB and the whole
circuit's IF rose by 0.02 dB (from the 6 ns runs of the before column),
and cg_error_db at slow_hot moved from 0.1025 to 0.1606 dB (model bench on
a copy of the tree, core extracted). The bench therefore still settles for
2 ns and reads one period. The 1 uF
capacitor that held x_sq made a pair run about 2.5 times as long as a
whole-circuit run of the same length, from its conductance at a 0.5 ps
step. x_sq is now held through 1 mohm by a source set to its own operating
point, read with the hold open, so the source carries no DC. At slow_hot a
4 ns pair run took 50 and 65 s with the source, against 79 s with a 10 nF
capacitor and 143 s with 100 nF (model bench on copies of the tree, core
extracted). x_c moved by up to 1 % (0.4539 to 0.4584 at slow_hot), because
it is fitted from the ratio of the beats at -28 and -40 dBm, and the beat
at -28 dBm reads up to 0.003 dB higher over one period. The conversion
gains moved by 0.004 dB at most.

The tables below give the time and every figure of both benches at each
corner, from ``signoff sim signoff/verity_beat.toml BENCH --corner CORNER
--out build/sims/...`` timed by /usr/bin/time. The p1db and model benches
of one corner ran at once, with other simulations of the project on the
same 8 cores (load average 2.5 to 6). The before column ran on a copy of
commit 5e5386d and the after column on a copy of commit b7178b5, with the
core extracted and the rest as schematics. The runs are CPU-bound, and the
same work takes longer the more of the machine is busy: the first after
run of p1db at slow_hot took 332 s at a load average near 6, and its
repeat 222 s near 4. The p1db bench gives the following figures.

.. list-table::
   :header-rows: 2

   * - Figure
     - typical
     -
     - slow_cold
     -
     - slow_hot
     -
     - fast_hot
     -
   * -
     - before
     - after
     - before
     - after
     - before
     - after
     - before
     - after
   * - wall time (s)
     - 425
     - 279
     - 393
     - 223
     - 559
     - 332
     - 604
     - 275
   * - CPU time (s)
     - 426
     - 271
     - 394
     - 223
     - 560
     - 322
     - 605
     - 276
   * - wall time, repeat (s)
     -
     -
     -
     -
     -
     - 222
     -
     - 216
   * - p1db_dbm
     - -22.3388
     - -22.3388
     - -23.7381
     - -23.7381
     - -19.3041
     - -19.3041
     - -19.6860
     - -19.6860
   * - pout_p1db_dbm
     - -17.7628
     - -17.7628
     - -20.5157
     - -20.5157
     - -18.1822
     - -18.1822
     - -14.8943
     - -14.8943
   * - q5_min_ratio
     - 0.5271
     - 0.5271
     - 0.5099
     - 0.5099
     - 0.5001
     - 0.5001
     - 0.5120
     - 0.5120
   * - headroom_db
     - 6.4319
     - 6.4319
     - 5.5102
     - 5.5102
     - 5.6583
     - 5.6583
     - 6.4300
     - 6.4300
   * - chain_1db_dbm
     - -11.3309
     - -11.3309
     - -15.0055
     - -15.0055
     - -12.5239
     - -12.5239
     - -8.4643
     - -8.4643
   * - chain_1db_ua
     - 436.7077
     - 436.7077
     - 273.7994
     - 273.7994
     - 467.7320
     - 467.7320
     - 660.0791
     - 660.0791
   * - rc_ohm
     - 75.1771
     - 75.1771
     - 81.7305
     - 81.7305
     - 68.7220
     - 68.7220
     - 68.7220
     - 68.7220
   * - foldback_dbm
     - -12.0000
     - not printed
     - -16.0000
     - not printed
     - -12.0000
     - not printed
     - -12.0000
     - not printed

The model bench gives the following figures.

.. list-table::
   :header-rows: 2

   * - Figure
     - typical
     -
     - slow_cold
     -
     - slow_hot
     -
     - fast_hot
     -
   * -
     - before
     - after
     - before
     - after
     - before
     - after
     - before
     - after
   * - wall time (s)
     - 344
     - 233
     - 340
     - 185
     - 530
     - 289
     - 536
     - 236
   * - CPU time (s)
     - 345
     - 227
     - 340
     - 186
     - 531
     - 280
     - 537
     - 237
   * - wall time, repeat (s)
     -
     -
     -
     -
     -
     - 198
     -
     - 163
   * - cg_model_db
     - -7.2629
     - -7.2626
     - -7.1639
     - -7.1599
     - -13.7190
     - -13.7188
     - -9.7245
     - -9.7227
   * - cg_transistor_db
     - -7.1442
     - -7.1445
     - -7.1128
     - -7.1130
     - -13.6165
     - -13.6168
     - -9.5630
     - -9.5633
   * - cg_error_db
     - 0.1187
     - 0.1181
     - 0.0512
     - 0.0469
     - 0.1025
     - 0.1019
     - 0.1615
     - 0.1595
   * - k_sq
     - 13.8149
     - 13.8152
     - 14.0540
     - 14.0616
     - 6.5509
     - 6.5507
     - 10.3509
     - 10.3533
   * - x_c
     - 0.3174
     - 0.3178
     - 0.2988
     - 0.2975
     - 0.4539
     - 0.4584
     - 0.3983
     - 0.3969
   * - pole_ghz
     - 4.3806
     - 4.3806
     - 3.3115
     - 3.3115
     - 4.0818
     - 4.0818
     - 5.6321
     - 5.6321
   * - clip_mv
     - 223.3065
     - 223.3065
     - 147.6810
     - 147.6810
     - 195.1145
     - 195.1145
     - 308.9639
     - 308.9639
   * - pair_beat_ua
     - 3.5881
     - 3.5881
     - 3.4528
     - 3.4545
     - 2.0873
     - 2.0873
     - 2.9424
     - 2.9431
   * - pair_beat_high_ua
     - 54.9313
     - 54.9370
     - 52.6311
     - 52.6411
     - 32.5205
     - 32.5308
     - 45.6123
     - 45.6154
   * - zt_ohm
     - 307.2876
     - 307.2876
     - 324.7559
     - 324.7559
     - 250.7817
     - 250.7817
     - 280.9989
     - 280.9989
   * - chain_1db_ua
     - 436.7077
     - 436.7077
     - 273.7994
     - 273.7994
     - 467.7320
     - 467.7320
     - 660.0791
     - 660.0791

Every p1db figure is the same to its last digit, q5_min_ratio included,
and the model's conversion gains and cg_error_db moved by 0.0043 dB at
most. The after runs took 216 to 332 s (p1db) and 163 to 289 s (model) a
corner, against 393 to 604 s and 340 to 536 s before.

34 Gain control by steering stages 1 and 2
==========================================

Stages 1 and 2 each gained a dump cascode from the cascode node (m1, m2)
into vcc, of 2 and 3 units. A pair of npn13G2 units with a one-unit tail
mirrored from iref_lna splits about 0.26 mA at 27 C between two 750 ohm
resistors from sw. One collector feeds the load cascodes' bases (vload),
the other the dump cascodes' bases (vdump). The pair's second base takes
0.12 of vgc through a 100 kohm divider from a tap 60 to 80 mV above vcas,
and a 10 um thick-oxide PMOS opens the divider with pd high. At either end
of the range the base that carries the stage's current sits near sw, above
the fixed base of stage 3, so the lower devices' VCE is higher there than
before. The least VCE of the lower devices of stages 1 and 2 over the 11
settings (vce_low_min_v) is 0.528 V at typical, 0.424 V at slow_cold,
0.467 V at slow_hot and 0.633 V at fast_hot (lna bench, ``signoff sim`` at
commit e6eaa70, schematic). S21 at 61 GHz at full gain moved by -0.10 dB
(slow_cold) to +0.28 dB (fast_hot) against commit 5e5386d (lna bench,
``signoff sim`` at commits cbe70b1 and 5e5386d, every corner, schematic).

The first pair had a 0.10 divider that balanced it near vgc = 0.55 V. It
gave 56.8 dB of range at typical but 25.2 dB at slow_hot, short of the
project row's 32 dB. VT is 19 % larger at 85 C than at 27 C, so the pair's
transfer is flatter and vgc = 0 reaches less of its swing, and 6 dB less
gain at full gain leaves less to take away. rsil
collector resistors (+3100 ppm/K) recovered only 2 dB, because the hot
corners take the low resistor corner. A larger ratio with a higher balance
point puts vgc = 0 deeper into the swing. The sweep of the divider is
given in the table below (lna bench, ``signoff sim`` on copies of commit
cbe70b1 with the divider and tap resized, LNA and receiver as schematics,
core extracted).

.. list-table::
   :header-rows: 1

   * - Divider, balance near
     - Collector resistors
     - Range, typical
     - Range, slow_hot
     - Least step, typical
     - vgc_minus15_v, typical
   * - 0.10, 0.55 V
     - rppd
     - 56.8 dB
     - 25.2 dB
     - 0.024 dB
     - 0.40 V
   * - 0.10, 0.55 V
     - rsil
     - 51.9 dB
     - 27.1 dB
     - 0.025 dB
     - 0.39 V
   * - 0.15, 0.60 V
     - rppd
     - 86.6 dB
     - 42.1 dB
     - 0.011 dB
     - 0.52 V
   * - 0.12, 0.80 V, kept
     - rppd
     - 88.2 dB
     - 44.1 dB
     - 0.045 dB
     - 0.67 V

The kept divider also spends more of the vgc range on the law, so its
least step at typical, near full gain, is the largest of those tried. The
dump units were chosen by the sweep in the table below (same bench and
copies, with the dump units changed). Every dump unit adds junction
capacitance at the cascode node at full gain, while fewer units need a
larger swing for the same range.

.. list-table::
   :header-rows: 1

   * - Dump units, stage 1 + 2
     - S21 at 61 GHz, typical
     - S21 at 61 GHz, slow_hot
     - Range, slow_hot
     - NF, typical
   * - none (commit 5e5386d)
     - 30.47 dB
     - 24.25 dB
     - 0 dB
     - 4.03 dB
   * - 2 + 3, kept
     - 30.58 dB
     - 24.29 dB
     - 44.1 dB
     - 4.13 dB
   * - 3 + 4
     - 30.48 dB
     - 24.06 dB
     - 55.8 dB
     - 4.21 dB
   * - 6 + 8
     - 30.09 dB
     - 23.24 dB
     - 79.9 dB
     - 4.48 dB

The schematic has no wiring between the cascode node and the load, so the
range at vgc = 0 is that of the steering alone, without the feed-through
of drawn wiring.

35 Operating points of the gain sweep
=====================================

A design deck of the LNA alone that stepped vgc with alter, one operating
point and S-parameter run a setting, lost the operating point at one
setting (slow_hot, vgc = 0.57 V) of a trial with rsil collector resistors.
Dynamic gmin stepping, source stepping and the transient operating point
all failed and the setting read no value, while a deck at that setting
alone converged. The kept circuit converged at 21 settings at every corner
in the same deck. Because a failed meas keeps its old value, the lna bench
gives every setting its own meas name and file and destroys each setting's
plot before the next, so a setting that fails leaves a missing figure and
tools/lnameas.py stops on the missing file.

The first bench run wrote the vgc column of each setting as a complex
vector, because the S-parameter plot's frequency is complex, and
lnameas.py refused the file's seven columns. The column now takes the real
part of the frequency.

36 LNA band flatness
====================

All three LNA loads peaked above the band, so the LNA's gain rose by
5.8 dB from 58 to 64 GHz at typical (lna bench, ``signoff sim`` at commit
5e5386d, LNA and balun as schematics, core extracted) and the beat, which
squares it, moved by 10.50 dB across the three tone pairs (flatness bench
on a copy of commit 48411b0 with the LNA of commit 5e5386d, which gives
the "5e5386d" flatness figures below). The loads are now stagger-tuned. Stages 1 and 2 with their
interstages peak above the band, at 68 and 66 GHz at typical, and stage 3
with the output network below it, at 56 GHz. Both shunt base inductors
dropped from two turns of 383 pH to one turn (119 and 86 pH), the series
MIMs shrank, and the parallel rsil of stage 1 rose to about 2.0 kohm, so
the double-tuned interstages are broad. Stage 3's output MIM grew from 33
to 84 fF.

The eleven values (lc1, lc2, lc3, lb2, lb3, xcs1, xcs2, xcout, xrq1, xrq2,
xrq3) were chosen by a damped least-squares search on copies of the lna
and flatness decks at typical and slow_hot, from the tree of commit
5e5386d with stage 3's feed of note 37 in place. It held the receiver's
tone transfers to the core's rf pins and the LNA's gain flat from 58 to
64 GHz at typical, kept S21 at 61 GHz at slow_hot at or above its old
24.25 dB, and kept S11 below -13 dB, mu above 1.03 and S22 below -8 dB
(-6.1 dB after the last change of xrq3, note 37). The inductors
were then rounded to drawable inductor2 sizes and checked with ``signoff
sim`` at commit 48411b0. The table below gives the LNA's gain between
50 ohm ports (lna bench) and the beat flatness (flatness bench) before
and after, every figure from the schematic LNA with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 14 14

   * - Corner
     - S21 at 58/61/64 GHz, 5e5386d
     - S21 at 58/61/64 GHz, 48411b0
     - Flatness, 5e5386d
     - Flatness, 48411b0
   * - typical
     - 27.11 / 30.47 / 32.90 dB
     - 34.22 / 34.32 / 34.83 dB
     - 10.50 dB
     - 1.31 dB
   * - slow_cold
     - 26.12 / 28.50 / 29.04 dB
     - 29.95 / 30.20 / 29.84 dB
     - 3.31 dB
     - 3.75 dB
   * - slow_hot
     - 22.44 / 24.25 / 24.11 dB
     - 25.47 / 25.58 / 24.61 dB
     - 2.22 dB
     - 4.52 dB
   * - fast_hot
     - 27.30 / 31.04 / 34.47 dB
     - 38.62 / 38.18 / 38.45 dB
     - 15.64 dB
     - 2.07 dB

The LNA's own spread from 58 to 64 GHz is 0.64 dB at typical and 0.37 to
1.00 dB at the other corners. At the slow corners the balun and the
converter's match, whose MIMs move with the cap corner against fixed
inductors, tilt the beat down by about 3 dB across the band. The old
LNA's rising gain offset that tilt there, so the beat's flatness grew from
2.22 to 4.52 dB at slow_hot and from 3.31 to 3.75 dB at slow_cold. The
row is judged at typical and only printed at the other corners. The
noise figure at typical fell from 4.03 to 3.48 dB and S21 at 61 GHz at
slow_hot rose by 1.33 dB. The costs are the gain spread over the corners,
which grew from 6.8 to 12.6 dB at 61 GHz, and the LNA's output match,
whose worst S22 in the band moved from -7.9 to -6.1 dB. With 3.9 dB more
gain at typical and 7.1 dB more at fast_hot, the receiver leaves square
law 1 dB at -56.67 dBm per tone at typical and -58.08 dBm at fast_hot
(lnap1db bench, ``signoff sim`` at commit 48411b0), below the -55 dBm at
which the receiver's rows are judged, so at full gain those corners run
about 1.3 dB into compression there. The gain control absorbs this.

The receiver's rows at full gain hold at commit 48411b0 (rx and lna
benches, ``signoff sim``). The conversion gain is 39.48, 30.70, 15.77 and
44.46 dB at typical, slow_cold, slow_hot and fast_hot (13.15 dB at
slow_hot before), the SNR estimate 16.54 dB at typical and 10.18 dB at
slow_hot, the receiver's power 33.62 mW at typical, the worst S11 at
rf_in -15.43 dB (slow_hot) and the least mu 1.0475 (slow_cold).

37 Stage 3's collector swing at full gain
=========================================

At full gain, fast_hot, two tones of -30 and -20 dBm took the largest VCE
of stage 3's upper devices to 2.12 and 2.62 V (lnaswing bench, ``signoff
sim`` of the tree of commit 5e5386d with the bench added). Stage 3's base
is held by a stiff feed, so its mean current rectifies under drive, from
4.7 to 8.4 mA at -20 dBm, and c3 swung from 0.36 to 3.21 V. A load whose
current-limited swing stays near 0.45 V does not bound it: a smaller
parallel resistor (292 and 150 ohm in place of 601 ohm) still gave 2.48
and 2.26 V at -20 dBm. Stage 3's tank is now fed from vcc through 30 ohm with a 1 pF
MIM to ground (vcc3), so vcc3 falls as the mean current rises, and four
diode-connected npn13G2 units clamp c3 within a diode of vcc3. At idle
the feed drops about 0.12 V.

The attempts are listed below, each on the receiver with the LNA of note
36 at its stage of the search. The VCE figures came from two-tone
transients of the lnaswing bench's form at fast_hot and the P1dB figures
from the lnap1db bench on copies of the tree, all with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - Attempt
     - Stage 3 load
     - Largest upper VCE, fast_hot
     - lna_op1db, slow_hot
   * - 1
     - 80 ohm feed, no clamp, 370 ohm parallel
     - 1.43 V at -20 dBm
     - -6.13 dBm, missed
   * - 2
     - 55 ohm feed, clamp, 265 ohm parallel
     - 1.19, 1.33 and 1.36 V at -20, -10 and 0 dBm
     - -6.11 dBm, missed
   * - 3
     - clamp to vcc alone, no feed
     - 1.91 V at -20 and -10 dBm
     - -5.66 dBm
   * - 4
     - 30 ohm feed, clamp, 423 ohm parallel, kept
     - 1.38 and 1.44 V at -20 and -10 dBm
     - -5.75 dBm

The clamp alone holds c3 only near 0.95 V above vcc, and the feed alone
costs the output P1dB at slow_hot the headroom that it takes, so both are
kept. The figures of the kept design at commit 48411b0 are in the table
below (lnaswing bench at fast_hot, ``signoff sim``, with the -10 dBm level
added to the bench's three for this run, and lnap1db bench). The clamp
units' VCE is c3 less vcc3.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Largest VCE at fast_hot, full gain
     - -30 dBm
     - -20 dBm
     - -10 dBm
     - 0 dBm
   * - Stage 3 upper devices
     - 1.386 V
     - 1.406 V
     - 1.434 V
     - 1.450 V
   * - Stage 3 lower devices
     - 0.705 V
     - 0.873 V
     - 1.044 V
     - 1.051 V
   * - Stage 3 clamp units
     - 0.823 V
     - 0.874 V
     - 0.888 V
     - 0.857 V
   * - Stage 2 upper devices
     - 1.652 V
     - 2.331 V
     - 2.567 V
     - 2.513 V
   * - Stage 1 upper devices
     - 1.145 V
     - 1.328 V
     - 2.116 V
     - 2.533 V

The LNA's output P1dB is 0.01 dBm at typical, -5.15 dBm at slow_cold,
-5.74 dBm at slow_hot and 3.24 dBm at fast_hot. Stages 1 and 2 are not
bounded by this. At -20 dBm per tone stage 2's upper devices reach
2.331 V (1.89 V before, the higher interstage gain drives them harder)
and stage 1's 1.328 V, which the steering of stages 1 and 2 must take up.

38 Flatness bench against a two-tone transient
==============================================

The flatness bench reads the beat's gain as the sum in dB of the two
tones' small-signal transfers to the core's rf pins. It was checked once
against the receiver's conversion gain in two-tone transients at typical,
from the rx bench on copies of commit 48411b0 with flo and frf moved to
each pair and -65 dBm per tone, 8 dB below the receiver's departure from
square law, because at -55 dBm typical now runs about 1.3 dB compressed.
The table below gives both, each taken against the 61.0/61.5 GHz pair.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Tone pair
     - ac product (flatness bench)
     - Conversion gain (rx bench)
     - Difference
   * - 58.0/58.5 GHz
     - +0.18 dB
     - +0.23 dB
     - 0.05 dB
   * - 61.0/61.5 GHz
     - 0 (83.58 dB)
     - 0 (30.52 dB)
     - 0
   * - 63.5/64.0 GHz
     - -1.14 dB
     - -1.15 dB
     - 0.01 dB

The flatness is 1.31 dB from the ac product and 1.38 dB from the
transients. This check is not part of CI.

39 Least gain set by a unit ratio
=================================

The first steering of note 34 switched the load cascodes of stages 1 and 2
fully off at vgc = 0, so the least gain was whatever I R / VT of the pair
and the feed-through left. The lna bench gave the 8dcec81 columns of
the table below (``signoff sim``, LNA as schematic, core extracted), and
at typical the mingain bench stopped
because its first run was already 2.3 dB off square law. A trial that kept
the pair but bounded it (divider top at sw, xrgl 1.8 um) gave 50.0 dB of
range at typical and 29.3 dB at slow_hot, and the LNA's gain rose by 0.92
and 0.30 dB at two tones of -30 dBm (design deck of the LNA alone into
50 ohm on a copy of commit 8dcec81, schematic). A load cascode that is
nearly off takes a share set by the exponential of a small base
difference, measured against dump units that carry the whole stage current,
so every drop that moves with that current moves the share with the signal.

Each stage now steers into a group of units whose bases are tied together,
dump units into vcc and one floor unit whose collector is on the stage's
load. At vgc = 0 the group takes the whole current and the floor unit
passes its share of it, exactly one unit's worth at the group's own density
and VBE, so the least gain is a ratio of identical devices. Stage 1 has
5 dump units and a floor unit (1 of 6, 15.6 dB) and stage 2 has 13 and one
(1 of 14, 22.9 dB). The load cascodes left on by the pair add a few tenths
of a dB at the slow corners. Each stage has its own pair, and stage 1's
pair steers first as vgc falls (note 40). The table below compares the
steering before and after (lna bench, ``signoff sim`` at commits 8dcec81
and 299326b, LNA as schematic, core extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at vgc = vcc, 8dcec81
     - S21 at vgc = 0, 8dcec81
     - S21 at vgc = vcc, 299326b
     - S21 at vgc = 0, 299326b
     - Range, 299326b
   * - typical
     - 34.49 dB
     - -53.16 dB
     - 33.97 dB
     - -5.05 dB
     - 39.02 dB
   * - slow_cold
     - 30.15 dB
     - -65.29 dB
     - 28.89 dB
     - -10.03 dB
     - 38.91 dB
   * - slow_hot
     - 25.74 dB
     - -18.21 dB
     - 24.22 dB
     - -13.85 dB
     - 38.07 dB
   * - fast_hot
     - 38.56 dB
     - -35.11 dB
     - 38.40 dB
     - -0.48 dB
     - 38.87 dB

The group's junction capacitance at the cascode node is what the range
costs at full gain, in noise at stage 1 and in gain at the hot corners at
both stages. The split between the stages was chosen by the sweep in the
table below (design decks of the LNA alone into 50 ohm, on copies of the
tree with the control of attempt 2 of note 40, schematic). Moving units
from stage 1 to stage 2 lowers the noise figure at typical and costs little
gain at slow_hot.

.. list-table::
   :header-rows: 1

   * - Dump and floor units, stage 1 + stage 2
     - NF at 61 GHz, typical
     - S21 at 61 GHz, slow_hot
     - Range, typical
     - Range, slow_hot
   * - 2 + 3 dump, no floor (commit 8dcec81)
     - 3.58 dB
     - 25.74 dB
     - 87.65 dB
     - 43.95 dB
   * - 4 + 1, 15 + 1
     - 3.90 dB
     - 23.92 dB
     - 38.56 dB
     - 37.65 dB
   * - 5 + 1, 13 + 1, kept
     - 3.97 dB
     - 24.03 dB
     - 38.92 dB
     - 38.00 dB
   * - 5 + 1, 11 + 1
     - 3.96 dB
     - 24.26 dB
     - 37.62 dB
     - 36.71 dB
   * - 7 + 1, 11 + 1
     - 4.12 dB
     - 24.04 dB
     - 40.01 dB
     - 39.08 dB
   * - 9 + 1, 8 + 1
     - 4.28 dB
     - 24.16 dB
     - 39.50 dB
     - 38.59 dB
   * - 11 + 1, 6 + 1
     - 4.44 dB
     - 24.15 dB
     - 39.01 dB
     - 38.12 dB

At commit 299326b the LNA's own gain change at two tones of -30 dBm per
tone against -70 dBm is 0.033 dB at typical, 0.019 dB at slow_cold,
0.013 dB at slow_hot and 0.067 dB at fast_hot (mingain bench, ``signoff
sim``, core extracted). The noise figure at typical rose from 3.58 to
3.95 dB and the receiver's conversion gain at slow_hot fell from 16.17 to
13.51 dB (lna and rx benches, ``signoff sim`` at commits 8dcec81 and
299326b). The supply current does not depend on vgc, apart from the
divider's 15 uA out of the pin at vgc = 0 (12.415 and 12.435 mW for the
LNA at vgc = vcc and 0, lna bench at typical).

40 Gain rise under drive 15 dB under full gain
==============================================

At the vgc that puts S21 15 dB under full gain, two tones of -20 dBm took
stage 2's upper devices to 2.01 V of VCE at fast_hot (overdrive bench,
``signoff sim`` at commit 8dcec81). Under drive stage 3's cascodes saturate at the troughs of c3 and draw base
current from vcas, which was also the pair's reference base. With the first
floor units in place, vcas fell by 83 mV at -20 dBm per tone and the pair
moved 51 mV toward the load cascodes, so stage 2's collector swung twice as
far as its small-signal gain gives (design deck of the LNA alone at
fast_hot, vgc = 0.722 V). The pairs now take their references from a
divider of their own from sw.

The rest was the sag in the middle of the law. There both bases sit about
half of I R below the top, so the cascode node falls by about 75 mV and the
upper devices take that much more VCE. With one pair a stage and stage 1
steering first, stage 1 is near its floor and stage 2 near full gain at
15 dB under full gain, so each stage's conducting base sits near its top.
The pairs' collector resistors hang from vcc rather than sw, which lifts
the bases of stages 1 and 2 by about 60 mV, and xrct grew from 3.52 to
4.75 um of merged string to hold vcas, which the switch no longer drops by
the tails' current. The attempts are listed in the table below (overdrive
bench at fast_hot, ``signoff sim``, LNA as schematic, core extracted).

.. list-table::
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - Attempt
     - Circuit
     - vgc_minus15_v
     - vce_minus15_v
     - Time
   * - 1
     - commit 8dcec81
     - 0.587 V
     - 2.012 V
     - 127 s
   * - 2
     - copy of 8dcec81 with the floor units and a pair reference of its own
     - 0.751 V
     - 1.524 V
     - 168 s
   * - 3
     - as 2, one pair a stage, stage 1 first, collector resistors on vcc
     - 0.848 V
     - 1.386 V
     - 158 s
   * - 4
     - commit 299326b, as 3 with stage 2's pair balanced lower and the coil of note 41
     - 0.838 V
     - 1.373 V
     - 115 s

In attempt 2 the largest VCE came 0.10 ns after the tones start at full
amplitude, before stage 3's bias follows the drive, and stage 2's upper
devices reached 1.42 V once it settled. At commit 299326b the largest VCE
at vgc = 0 is 0.983 V.

41 Band tilt of the floor unit
==============================

The floor unit's collector adds its junction capacitance at c2, which
pulled stage 2's peak down from above the band, and the beat's flatness at
typical grew from 1.71 to 3.27 dB (flatness bench, ``signoff sim`` at
commit 8dcec81 and on a copy of commit 299326b with lc2 at 127.1 pH, core
extracted). The row allows 3 dB. lc2 was stepped down in drawable
inductor2 sizes on copies of that tree, with the results in the table
below (flatness and lna benches and design decks, typical and slow_hot,
LNA as schematic). 121 pH is kept.

.. list-table::
   :header-rows: 1

   * - lc2, inductor2 d
     - Flatness, typical
     - S21 at 61 GHz, typical
     - S21 at 61 GHz, slow_hot
   * - 127.1 pH, 48.5 um
     - 3.27 dB
     - 34.43 dB
     - 24.16 dB
   * - 124.0 pH, 47.5 um
     - 2.85 dB
     - 34.22 dB
     - 24.22 dB
   * - 122.4 pH, 47.0 um
     - 2.65 dB
     - 34.10 dB
     - 24.23 dB
   * - 120.9 pH, 46.5 um, kept
     - 2.48 dB
     - 33.97 dB
     - 24.22 dB

The group's capacitance also tilts the slow corners, where the HBTs' fT is
lowest. The beat's flatness is 2.48 dB at typical, 6.52 dB at slow_cold,
7.80 dB at slow_hot and 2.33 dB at fast_hot, against 1.71, 4.31, 5.17 and
2.06 dB at commit 8dcec81 (flatness bench, ``signoff sim`` at commits
299326b and 8dcec81, core extracted). The row is judged at typical.

42 Departure at least gain beyond the search
============================================

With the least gain set by the floor units, the receiver at vgc = 0 no
longer departs from square law near the bracket of -31.5 and -28.5 dBm.
The departure read 0.08 and 0.21 dB there at typical and 0.17 and 0.32 dB
at fast_hot, and at slow_hot, with the pads about 13.5 dB below rf_in, it stayed
under 0.08 dB (mingain bench on copies of the tree with the LNA of attempt
3 of note 40, core extracted). Receivers that depart well above the row's
-30 dBm ran out of the search's five runs at -25.5 dBm, and the bench
stopped with no figure, so the row read as not measured. A sixth run does
not fit in five minutes a corner (one run at -6 dBm per tone took 170 s at
slow_hot). Where no run departs, the bench now prints the highest run's
level as departure_dbm, a lower bound of the departure, with
departure_bound = 1. A departure found between runs prints as before with
departure_bound = 0.

The same runs were about a third longer with one instance a unit in the
LNA. A receiver two-tone run at -28.5 dBm per tone and typical took 88 s
with 88 npn13G2 instances and 62 s with units of one role merged into one
instance with m, with every figure of the run within 0.0002 dB (two runs
at once, design deck with the mingain bench's run, core extracted). With
the LNA replaced by an ideal gain block the run took 43 s alone, so the
converter now takes most of each run. The LNA's units are merged. The times of the
mingain bench at commit 299326b were 253, 215, 245 and 297 s at typical,
slow_cold, slow_hot and fast_hot with two benches running at once, and the
overdrive bench took 115 s at fast_hot.

43 Last transient step at a stop time
=====================================

The lnap1db bench at typical stopped on its second one-tone run with
'Timestep too small; time = 6e-10, timestep = 3.125e-25' on a device of
the converter's core (``signoff sim`` at commit 299326b). ngspice had
reached 0.16 fs short of the run's stop time of 0.6 ns and could not take
that last step, so it aborted the run and exited 1 with every other point
written. The same run passed with a stop time of 0.5999 or 0.6001 ns and
failed again with 0.60025 ns. DeckBench no longer counts a step failure
whose time is a transient's own stop time, nor the abort and exit status
that follow it, and any other failure in the log still stops the bench. A
reading window may end up to a thousandth of the last step past the last
sample, which covers the missing 0.16 fs and moves a 60 GHz tone's reading
by about one part in a million.

44 Common-mode trap at the balun's pads
=======================================

At its centre frequency the lattice drives equal and opposite currents into
any load. Away from it, or when the MIM corners move its capacitors against
its fixed inductors, the difference leaves as common-mode current, and the
pads' common-mode voltage is that current times what they present to
ground. The converter presents about 14 - j106 ohm a side to the common
mode at 61 GHz (typical, AC run of the converter alone with a common-mode
test current at the pads, on the netlist of the balun bench at commit
a9c5fb8, core extracted), so a small common-mode current gave 3.09 dB and
11.1 degrees of imbalance at typical and 7.42 dB and 34.4 degrees at
fast_hot (note 26).

A trap at the pads now gives the common mode a low impedance while the
differential signal barely sees it. An inductor runs from each pad to a
shared node, and one MIM from that node to ground resonates with the two in
series at 61 GHz for the common mode. A MIM across the pads resonates the
same inductors in parallel for the differential signal, so they load it
only by their loss. With the trap in place the lattice's shunt inductor
returns from 249 to 184 pH, its value for equal loads to ground.

Three variants were run with ``signoff sim`` of the balun bench on copies
of commit a9c5fb8 with cells/balun.sp replaced (core extracted, balun as
schematic). Variant 1 puts a 38.3 fF MIM from each pad to ground and cancels
it differentially with a 355 pH inductor across the pads (inductor2
d = 124.5 um), with the shunt inductor at 184 pH. Variant 2 is the trap with
150 pH a pad (d = 60.5 um), 90.9 fF to ground and 22.7 fF across, and the
shunt inductor kept at 249 pH. Variant 3 is the trap with 249 pH a pad
(d = 92.5 um), 54.8 fF to ground and 13.6 fF across, and the shunt inductor
at 184 pH. Variant 3 is kept as commit 2b904ae, and the runs at that commit
repeat its figures exactly. The table below gives the worst figure from 58
to 64 GHz at each corner.

.. list-table::
   :header-rows: 1
   :widths: 14 14 26 14 26

   * - Circuit
     - Corner
     - Imbalance into the converter
     - Loss into the converter
     - Imbalance into 50 ohm a side
   * - a9c5fb8
     - typical
     - 3.09 dB, 11.1 deg
     - 0.68 dB
     - 0.89 dB, 7.2 deg
   * - a9c5fb8
     - slow_cold
     - 1.67 dB, 8.7 deg
     - 1.08 dB
     - 1.71 dB, 6.5 deg
   * - a9c5fb8
     - slow_hot
     - 1.66 dB, 9.1 deg
     - 1.01 dB
     - 1.72 dB, 6.5 deg
   * - a9c5fb8
     - fast_hot
     - 7.42 dB, 34.4 deg
     - 1.40 dB
     - 1.66 dB, 7.9 deg
   * - variant 1
     - typical
     - 0.74 dB, 8.6 deg
     - 0.96 dB
     - 0.98 dB, 5.4 deg
   * - variant 1
     - slow_cold
     - 1.09 dB, 4.2 deg
     - 1.40 dB
     - 1.62 dB, 2.4 deg
   * - variant 1
     - slow_hot
     - 1.10 dB, 4.4 deg
     - 1.33 dB
     - 1.63 dB, 2.4 deg
   * - variant 1
     - fast_hot
     - 1.13 dB, 19.6 deg
     - 1.36 dB
     - 1.24 dB, 9.1 deg
   * - variant 2
     - typical
     - 0.25 dB, 0.5 deg
     - 1.02 dB
     - 0.18 dB, 0.5 deg
   * - variant 2
     - slow_cold
     - 0.15 dB, 2.3 deg
     - 1.53 dB
     - 0.24 dB, 2.6 deg
   * - variant 2
     - slow_hot
     - 0.15 dB, 2.4 deg
     - 1.46 dB
     - 0.24 dB, 2.6 deg
   * - variant 2
     - fast_hot
     - 0.77 dB, 3.0 deg
     - 1.37 dB
     - 0.43 dB, 1.7 deg
   * - variant 3, 2b904ae
     - typical
     - 0.11 dB, 1.9 deg
     - 0.90 dB
     - 0.06 dB, 1.8 deg
   * - variant 3, 2b904ae
     - slow_cold
     - 0.39 dB, 5.6 deg
     - 1.32 dB
     - 0.08 dB, 5.2 deg
   * - variant 3, 2b904ae
     - slow_hot
     - 0.38 dB, 5.8 deg
     - 1.25 dB
     - 0.08 dB, 5.2 deg
   * - variant 3, 2b904ae
     - fast_hot
     - 0.64 dB, 6.2 deg
     - 1.30 dB
     - 0.26 dB, 4.8 deg

Variant 1 gives the common mode only the pads' MIMs, about -j43 ohm against
the converter's -j106 ohm, and missed 10 degrees at fast_hot. Variant 2
balanced best but lost 1.53 dB into the converter at slow_cold, above the
1.4 dB held for that loss. The trap's
inductors set that trade. A smaller inductor gives the common mode less
residual reactance where the cap corner detunes the series resonance, and
a larger one a higher differential tank resistance (Q times its reactance).
The trap inductor and the shunt inductor of variant 3 were chosen by a
sweep of 200, 250 and 300 pH against 184, 200 and 215 pH, every point at
the four corners, on copies of the balun bench's generated decks at commit
a9c5fb8 run by ngspice with the balun replaced. With the shunt inductor at
184 pH the worst loss into the converter was 1.38, 1.32 and 1.30 dB and the
worst imbalance 0.52 dB and 5.3 degrees, 0.64 dB and 6.3 degrees, and
0.76 dB and 7.3 degrees. A larger shunt inductor traded amplitude for phase
at every trap inductor (1.14 dB and 6.1 degrees at 300 and 215 pH).

The receiver's rows that the balun touches hold at commit 2b904ae, and the
table below compares them with commit a9c5fb8 (``signoff sim``, core
extracted, LNA, balun and switches as schematics).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, bench, corner
     - a9c5fb8
     - 2b904ae
     - Bound
   * - rx_conversion_gain, rx, slow_hot
     - 13.51 dB
     - 13.22 dB
     - at least 10 dB
   * - rx_sensitivity, rx, typical
     - 13.03 dB
     - 13.03 dB
     - at least 10 dB
   * - rx_flatness, flatness, typical
     - 2.48 dB
     - 2.77 dB
     - at most 3 dB
   * - rx_s11, lna, typical
     - -18.09 dB
     - -18.09 dB
     - at most -10 dB
   * - lna_op1db, lnap1db, slow_hot
     - -5.56 dBm
     - -5.33 dBm
     - at least -6 dBm

The trap costs 0.22 dB of loss into the converter at typical and 0.25 dB at
slow_hot, which the beat doubles, and it leaves 0.23 dB of the flatness
row's margin at typical. The flatness printed at the other corners moved
from 6.52, 7.80 and 2.33 dB to 6.63, 7.91 and 1.94 dB at slow_cold,
slow_hot and fast_hot. A balun run took 3 to 6 s a corner, an rx run 121
to 160 s and an lnap1db run at slow_hot 182 s at a9c5fb8 and 245 s at the
trap, each with a second bench running.

45 Last transient step short of its stop time
=============================================

The clean-clone run of commit 1ce7f7d stopped the lnap1db bench at
typical on its second one-tone run with 'Timestep too small; time =
5.99996e-10' on the same core device as in note 43, 4 fs short of the
run's stop time of 0.6 ns. The balun's common-mode trap (note 44) had
moved the run's last steps, and the rule of note 43, which passes a lost
step only at the stop time itself, did not cover it. Every run of the
LNA's transient benches (lnap1db, mingain, overdrive and safeinput) now
goes on 1 ps past its reading window, four steps of the one-tone ceiling,
and a step lost inside that tail is not a failure. Any other failure, and
a lost step before the tail, still stop the bench. The tail replaces the
rule of note 43 and its slack in the reading window, so a window that the
written points do not cover fails its reading again, and a bench whose runs
have no tail (the converter's p1db and model benches) fails on any lost
step.

46 Run time of the safe-input search
====================================

``make safeinput`` searched each of its eight gain settings from -45 dBm
per tone in 5 dB steps, so the settings at low gain spent most of their
runs far below their crossing. It took 66 two-tone transients and 53
minutes at commit edad546 with other simulations on the machine, close to
the bench's 60-minute time-out. Each lower gain now starts 5 dB under the
last setting's crossing and steps down if that level is already unsafe,
since taking gain away does not lower the safe input in the table of the
datasheet, section 10.4. The first version of that search stepped past
the top of -10 dBm without running it, so the setting 25 dB under full
gain read "above -10 dBm" where the full search had found -10.85 dBm
(commit d40d45a). The top level is now run whenever the grid would step
past it. At commit dfdbfb9 the search took 37 transients and 33 minutes
alone on the machine, and its figures lie within 0.15 dB of the full
search's.
