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

``make crossings`` builds the layout, writes build/crossings.toml, which
includes signoff/verity_beat.toml for its cells and benches and adds the
four crossings as corners, and runs the shortest bench of each block at
every crossing, two simulations at a time::

    signoff sim build/crossings.toml s11 beat power startup stability ifbw \
      --corner slow_cold_bcs,slow_hot_wcs,fast_hot_low_vcc,fast_cold_wcs \
      -j 2 --out build/signoff/crossings

The s11 bench covers the match, beat the squaring pair and the whole path,
power and startup the bias, and stability and ifbw the TIA and the buffer.
The core is simulated from its extracted layout, and the match and buffer
from their schematics. The corner list replaces each row's own corners, so
the power row, which the specification gives at typical only, is judged at
every crossing as well. The target takes about 3 minutes of wall time and is
not part of ``make check``. It copies the row figures of the run
(spec/values.csv) into doc/crossings.csv.

The p1db bench was run once more at the two crossings with the highest and
the lowest gain, because the TIA's headroom is least where the gain is
highest::

    signoff sim build/crossings.toml p1db --corner fast_cold_wcs,slow_cold_bcs \
      -j 2 --out build/signoff/crossings_p1db

The slope and mismatch benches were not run at the crossings.

3 Results
=========

The table below gives each bench figure at each crossing, from the runs of
section 2 on the extracted core, beside the limit of its row in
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
     - -8.21
     - -8.80
     - -7.52
     - -9.24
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
     - -11.06
     - -14.72
     - -12.49
     - -5.59
   * - power.power_mw
     - power
     - at most 24 mW
     - 17.65
     - 16.83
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
     - 113.7
     - 116.5
     - 109.5
     - 115.2
   * - ifbw.bw_ghz
     - if_bandwidth
     - at least 2 GHz
     - 4.89
     - 3.65
     - 5.71
     - 4.61
   * - p1db.p1db_dbm
     - p1db
     - at least -28 dBm
     - -22.19
     - not run
     - not run
     - -23.86
   * - p1db.headroom_db
     - if_headroom
     - at least 0 dB
     - 6.35
     - not run
     - not run
     - 7.84
   * - p1db.q5_min_ratio
     - tia_crest_current
     - at least 0.5
     - 0.545
     - not run
     - not run
     - 0.591

Every row is met at every crossing, and no block stopped working, so no
crossing was added as a corner of the configuration.

4 Remarks
=========

The lowest conversion gain at a crossing is -14.72 dB at slow_hot_wcs,
1.3 dB above the -16.04 dB of the locked slow_hot corner, so slow_hot with
bcs resistors remains the gain corner. The smallest S11 margin is at
fast_hot_low_vcc (-7.52 dB), close to the -7.50 dB of fast_hot.
fast_cold_wcs gives the highest gain, -5.59 dB against -9.62 dB at typical.
The figures of the locked corners in this section come from
``signoff run signoff/verity_beat.toml`` on the extracted core.
