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

    signoff sim build/crossings.toml s11 beat power startup stability ifbw lna rx \
      --corner slow_cold_bcs,slow_hot_wcs,fast_hot_low_vcc,fast_cold_wcs \
      -j 2 --out build/signoff/crossings

The s11 bench covers the match, beat the squaring pair and the whole path,
power and startup the bias, and stability and ifbw the TIA and the buffer.
The lna bench covers the LNA's gain, gain law, match, noise and stability,
and the rx bench the whole receiver at two tones of -55 dBm and vgc = vcc.
The core is simulated from its extracted layout, and the match, buffer,
LNA, balun and switches from their schematics. The corner list replaces
each row's own corners, so the rows that are judged at typical only (power,
rx_snr, rx_power, lna_nf, vgc_monotonic and rx_sensitivity) are printed at
every crossing as well. The target took 20 minutes of wall time with two
other simulations on the machine, and is not part of ``make check``. It
copies the row figures of the run (spec/values.csv) into doc/crossings.csv.

The p1db bench was run at every crossing too, because Q5's current at the
crest of the pair's current is the tightest figure of the core::

    signoff sim build/crossings.toml p1db \
      --corner slow_cold_bcs,slow_hot_wcs,fast_hot_low_vcc,fast_cold_wcs \
      -j 4 --out build/signoff/crossings_p1db

The slope and mismatch benches were not run at the crossings.

3 Results
=========

The table below gives each converter figure at each crossing, beside the
bound of its row in signoff/verity_beat.toml. The figures of the first
eight lines come from ``make crossings`` at commit edad546 and those of the
p1db bench from its run on the extracted core of commit 8a6db88 (run B of
the README), before the power-down switches, which move the converter's
rows by at most 0.03 dB of conversion gain.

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
     - -8.45
     - -12.21
     - -9.91
     - -3.28
   * - power.power_mw
     - power
     - at most 24 mW
     - 19.53
     - 18.64
     - 22.16
     - 23.20
   * - power.offset_mv
     - idle_offset
     - -10 to 10 mV
     - 1.39
     - 2.45
     - 0.61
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
     - 108.5
     - 113.9
   * - ifbw.bw_ghz
     - if_bandwidth
     - at least 2 GHz
     - 4.32
     - 3.33
     - 5.19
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

The receiver's figures at the crossings are given in the next table, from
the same ``make crossings`` run at commit edad546. Rows marked typical are
judged only at typical in the configuration and printed here for
reference.

.. list-table::
   :header-rows: 1

   * - Bench figure
     - Row
     - Bound
     - slow_cold_bcs
     - slow_hot_wcs
     - fast_hot_low_vcc
     - fast_cold_wcs
   * - rx.beat_mhz
     - rx_function
     - 450 to 550 MHz
     - 500
     - 500
     - 500
     - 500
   * - rx.cg_db
     - rx_conversion_gain
     - at least 10 dB
     - 20.68
     - 20.17
     - 42.73
     - 38.42
   * - rx.snr_db
     - rx_snr, typical
     - at least 10 dB
     - 12.47
     - 11.60
     - 15.91
     - 17.66
   * - rx.power_mw
     - rx_power, typical
     - at most 45 mW
     - 28.82
     - 32.33
     - 36.94
     - 36.82
   * - rx.sensitivity_snr_db
     - rx_sensitivity, typical
     - at least 10 dB
     - 7.76 (below)
     - 6.99 (below)
     - 12.88
     - 14.43
   * - lna.rx_s11_db
     - rx_s11
     - at most -10 dB
     - -19.89
     - -20.01
     - -16.16
     - -14.39
   * - lna.nf_db
     - lna_nf, typical
     - at most 6 dB
     - 5.07
     - 5.91
     - 3.68
     - 2.76
   * - lna.mu_min
     - lna_stability
     - above 1
     - 1.0573
     - 1.0470
     - 1.0566
     - 1.0475
   * - lna.gain_range_db
     - lna_gain_range
     - at least 32 dB
     - 38.27
     - 38.79
     - 38.85
     - 38.98
   * - lna.vgc_step_min_db
     - vgc_monotonic, typical
     - at least 0.01 dB
     - 0.0631
     - 0.1640
     - 0.0738
     - -0.0006 (below)

Every receiver row that the configuration judges at every corner holds at
every crossing. Three figures of rows judged at typical fall short of their
bound at a crossing (section 4).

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

The lowest conversion gain at a crossing is -12.21 dB at slow_hot_wcs,
1.4 dB above the -13.60 dB of the locked slow_hot corner in run B, so
slow_hot with bcs resistors remains the gain corner. The smallest S11
margin is at fast_hot_low_vcc (-9.19 dB), beside the -9.17 dB of fast_hot
in run B. fast_cold_wcs gives the highest gain, -3.28 dB against -7.16 dB
at typical in run B, and the highest power, 23.20 mW at 1.575 V.

The receiver's gain at a crossing lies inside the span of the locked
corners: 20.17 dB at slow_hot_wcs against 13.22 dB at slow_hot (rx bench,
``signoff sim`` at commit 2b904ae, core extracted). The SNR at -58 dBm per
tone is 7.76 and 6.99 dB at the two slow crossings, as at the locked slow
corners, where the LNA's gain is lowest and its noise figure highest. That
row is the link budget at typical.

At fast_cold_wcs the gain law flattens at its foot. S21 at 61 GHz is 1.8335
dB at vgc = 0.1 vcc and 1.8341 dB at vgc = 0, a rise of 0.0006 dB as vgc
falls, because at 0 C the pairs have steered the whole current of both
stages into their floor and dump units before vgc reaches 0. The least gain
is then the floor units' ratio, and the law has no slope over its last
tenth. vgc_monotonic is judged at typical, where the least step is 0.036 dB
(lna bench of run D, commit c5c2448, schematic LNA), and the range row
holds at every crossing with 38.27 dB at worst. A gain loop sees no control
over the last tenth at that crossing, and at most 0.001 dB of reversal.