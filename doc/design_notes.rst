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
law. Alone, driven through the match with its collectors held at 0.8 V, the
pair departs by 1 dB only at -16 dBm per tone at typical (expanding), and
stays within 1 dB up to -12 dBm at slow_cold and slow_hot (pairlaw bench,
schematic). The whole circuit departs at -20.7 dBm at typical and -23.0 dBm
at slow_cold (p1db bench, signoff run), where Q5 is cut off at the crest of
the pair's current: its least current at P1dB is 1.3 % of idle at typical.
The departure is a sudden collapse after a slight expansion (+0.29 dB at
-24 dBm, typical), so the chain's own 1 dB point and the output at P1dB lie
within 0.4 dB of each other, and if_headroom reads -0.36 dB at typical,
-0.09 dB at slow_cold and -0.37 dB at slow_hot. Only at fast_hot, where the
pair expands by 1 dB at -21.3 dBm first, does it read +5.24 dB.

The headroom is not a matter of sizing. At the pair's own departure its crest
current would be several mA, and the TIA's upward swing at that current would
exceed the supply at any transimpedance that keeps the gain row. Lowering Rf,
as the second review suggests, lowers the gain and raises the chain's clip
level by the same factor, so the TIA still departs first. What can change the
order is more swing (a DC feed of the pair that lowers tia_p) or a pair that
departs earlier; neither is tried yet.

Attempt 1 (this circuit, plan sizes: Rf 399 ohm, Rc 82 ohm, I0 0.29 mA):
if_headroom -0.37 dB worst, q5_min_ratio 0.013 worst, signoff run on the
schematic. Both rows stay pending.

4 DC leaking into the beat
==========================

A correlation window one sample longer than two IF periods let the pair's
0.59 mA of idle current leak into the 500 MHz product, reading 0.29 uA of beat
with no RF at all (0.4 dB at -40 dBm). tools/ifmeas.py now integrates over
exactly whole periods with both ends interpolated, and its tests include a
tone on a large DC offset.

5 Step ceiling
==============

The beat bench takes a 0.25 ps step ceiling. Halving it to 0.125 ps moved
cg_db from -4.8435 dB to -4.8268 dB at typical (0.017 dB, under the 0.05 dB
allowed), with the beat deck rerun by hand from its signoff run folder and
read by tools/ifmeas.py. The ifbw bench moved by 0.025 dB at fast_hot under
the same halving.
