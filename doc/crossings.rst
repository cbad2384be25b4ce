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

The p1db bench was run at every crossing too, because Q5's current at the
crest of the pair's current is the tightest figure of the core::

    signoff sim build/crossings.toml p1db \
      --corner slow_cold_bcs,slow_hot_wcs,fast_hot_low_vcc,fast_cold_wcs \
      -j 4 --out build/signoff/crossings_p1db

The slope and mismatch benches were not run at the crossings.

3 Results
=========

The table below gives each bench figure at each crossing, from the runs of
section 2 on the extracted core of commit 8a6db88 (run B of the README),
beside the bound of its row in signoff/verity_beat.toml.

.. list-table::
   :header-rows: 1

   * - Bench figure
     - Row
     - Bound
     - slow_cold_bcs
     - slow_hot_wcs
     - fast_hot_low_vcc
     - fast_cold_wcs
   * - s11.s11_max_db
     - s11
     - at most -6 dB
     - -9.71
     - -9.58
     - -9.19
     - -9.20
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
     - -8.43
     - -12.18
     - -9.89
     - -3.27
   * - power.power_mw
     - power
     - at most 24 mW
     - 19.82
     - 18.94
     - 22.47
     - 23.39
   * - power.offset_mv
     - idle_offset
     - -10 to 10 mV
     - 1.40
     - 2.46
     - 0.62
     - 0.66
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
     - 112.8
     - 114.9
     - 108.4
     - 113.9
   * - ifbw.bw_ghz
     - if_bandwidth
     - at least 2 GHz
     - 4.33
     - 3.34
     - 5.20
     - 4.43
   * - p1db.p1db_dbm
     - p1db
     - at least -28 dBm
     - -22.53
     - -20.61
     - -20.36
     - -24.12
   * - p1db.headroom_db
     - if_headroom
     - at least 0 dB
     - 5.86
     - 5.72
     - 5.09
     - 7.41
   * - p1db.q5_min_ratio
     - tia_crest_current
     - at least 0.5
     - 0.505
     - 0.523
     - 0.452 (missed)
     - 0.567

The margin rows hold at every crossing as well: conversion gain at least
-14 dB, S11 at most -9 dB, P1dB at least -25 dBm, headroom at least 3 dB and
IF bandwidth at least 3 GHz. Every locked row is met at every crossing.
The project row tia_crest_current is missed at fast_hot_low_vcc, with
0.452 (section 4).

4 Remarks
=========

At fast_hot_low_vcc Q5 keeps 0.452 of its idle current at P1dB, against
the half that tia_crest_current asks, and 0.512 at the locked fast_hot
corner. The fast process at 85 C gives the lowest VBE and so the lowest
x_sq, while the supply at 1.425 V takes 0.15 V from the swing across Rc
that Q5 gives up at the crest. The earlier signed-off core (commit 7f5149f) gave 0.487 there (``signoff sim build/crossings.toml p1db --corner fast_hot_low_vcc`` on that commit), so the case predates the DC feed, which lowered it by a further 0.035. No row of the
specification misses there, and if_headroom keeps 5.09 dB, so the TIA
still does not clip before the pair departs from square law. The case is
listed in signoff/pending (tia_crest_current_fast_hot_low_vcc) with its
figure, and is not a corner of the configuration.

The lowest conversion gain at a crossing is -12.18 dB at slow_hot_wcs,
1.4 dB above the -13.60 dB of the locked slow_hot corner, so slow_hot with
bcs resistors remains the gain corner. The smallest S11 margin is at
fast_hot_low_vcc (-9.19 dB), beside the -9.17 dB of fast_hot.
fast_cold_wcs gives the highest gain, -3.27 dB against -7.16 dB at typical,
and the highest power, 23.39 mW at 1.575 V. The figures of the locked
corners in this section come from ``signoff run signoff/verity_beat.toml``
on the extracted core (run B).
