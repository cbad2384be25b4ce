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
The rule needs more swing at tia_p or less gain, and is left for the TIA's
next revision.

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
