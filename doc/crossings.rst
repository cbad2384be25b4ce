.. ---------------------------------------------------------------------------
.. crossings.rst  short benches at the crossing corners
.. ---------------------------------------------------------------------------

=========================
verity-beat crossing runs
=========================

1 Crossings
===========

The four locked corners pair slow transistors with the low supply and fast
transistors with the high supply, and set the passives to the case that is
worst for gain or for headroom. The crossings pair transistors and passives
the other way round, inside the specification's ranges of 1.425 to 1.575 V
and 0 to 85 C. They are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VCC
     - Temp
     - res
     - cap
     - hbt
   * - slow_cold_bcs
     - ss
     - 1.425 V
     - 0 C
     - bcs
     - bcs
     - wcs
   * - slow_hot_wcs
     - ss
     - 1.425 V
     - 85 C
     - wcs
     - wcs
     - wcs
   * - fast_hot_low_vcc
     - ff
     - 1.425 V
     - 85 C
     - bcs
     - bcs
     - bcs
   * - fast_cold_wcs
     - ff
     - 1.575 V
     - 0 C
     - wcs
     - wcs
     - bcs

2 Runs
======

``make crossings`` writes build/crossings.toml, which includes
signoff/verity_beat.toml for its cells and benches and adds the four
crossings as corners. It then runs the shortest bench of each block at every
crossing, two simulations at a time::

    signoff sim build/crossings.toml s11 beat power startup stability ifbw \
      --corner slow_cold_bcs,slow_hot_wcs,fast_hot_low_vcc,fast_cold_wcs \
      -j 2 --out build/signoff/crossings

The s11 bench covers the match, beat the squaring pair and the whole path,
power and startup the bias, and stability and ifbw the TIA and the buffer.
Every run is on the schematic netlist, with kit models and estimated wire
loads. The corner list replaces each row's own corners, so the power row,
which the specification gives at typical only, is judged at every crossing
as well. The whole target takes about 3 minutes of wall time and is not part
of ``make check``. It copies the row figures of the run (spec/values.csv)
into doc/crossings.csv. The slope, p1db and mismatch benches were not run at
the crossings.

3 Results
=========

The table below gives each bench figure at each crossing, from
``make crossings`` on the schematic, beside the limit of its row in
signoff/verity_beat.limits.toml.

.. list-table::
   :header-rows: 1

   * - Bench figure
     - Row
     - Limit
     - slow_cold_bcs
     - slow_hot_wcs
     - fast_hot_low_vcc
     - fast_cold_wcs
   * - s11.s11_max_db
     - s11
     - at most -6 dB
     - -9.17
     - -9.84
     - -8.21
     - -11.08
   * - beat.beat_mhz
     - function
     - 450 to 550 MHz
     - 500
     - 500
     - 500
     - 500
   * - beat.cg_db
     - conversion_gain
     - at least -17 dB
     - -8.63
     - -11.39
     - -10.01
     - -2.02
   * - power.power_mw
     - power
     - at most 24 mW
     - 17.66
     - 16.85
     - 19.99
     - 20.80
   * - startup.started
     - startup
     - at least 1
     - 1
     - 1
     - 1
     - 1
   * - stability.pm_deg
     - stability
     - at least 45 deg
     - 121.1
     - 124.5
     - 121.9
     - 122.5
   * - ifbw.bw_ghz
     - if_bandwidth
     - at least 2 GHz
     - 5.37
     - 3.98
     - 6.27
     - 4.80

Every row is met at every crossing, and no block stopped working, so there
is no miss to report.

4 Remarks
=========

The lowest conversion gain at a crossing is -11.39 dB at slow_hot_wcs. It
lies 2.1 dB above the -13.47 dB of the locked slow_hot corner, and slow_hot
with bcs resistors remains the gain corner. The smallest S11 margin is at
fast_hot_low_vcc (-8.21 dB at 58 GHz), close to the -8.19 dB of fast_hot.
fast_cold_wcs gives the highest gain, -2.02 dB against -6.55 dB at typical,
and the largest beat at the TIA output (beat.tia_beat_mv of 8.20 mV against
3.05 to 4.05 mV at the other crossings). The p1db bench, which holds
if_headroom and tia_crest_current, was not run there. The figures of the
locked corners in this section come from ``signoff sim`` of the beat and s11
benches on the schematic.
