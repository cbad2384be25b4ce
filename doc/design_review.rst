.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their cover
.. ---------------------------------------------------------------------------

=========================
verity-beat design review
=========================

1 Result
========

The plan was reviewed before any circuit existed, from the specification and
the plan alone. Cases 1 to 8 come from that review and case 9 from a second
reading of the plan. Each was worked by hand from the kit's VBIC, resistor and
mismatch models, with no simulation. The table gives the failing case, its
severity, the fix taken into the plan or the reason for none, and the bench or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 17

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Gain budget 7 to 11 dB optimistic. A 150 to 200 ohm termination gives
       a junction gain of only 1.0 to 1.16 after rb, RE and C_pi. With nf,
       high injection, RE degeneration of the beat, the TIA's real
       transimpedance and a buffer with one side unsignalled, slow_hot at
       -35 dBm gives -16.4 to -18.5 dB against -17 dB.
     - Termination near 400 ohm with an L-section step-up, junction gain
       1.4 to 1.7; 37.5 uA a pair instance; 12-instance followers at about
       3.8 mA; term-by-term budget kept beside the bench figures in the
       README.
     - conversion_gain row, beat bench, every corner
   * - 2
     - serious
     - No corner held the worst gain case. Rf and the termination are both
       rppd, and every slow corner took high resistors, the best case for
       gain. Slow silicon, 85 C, 1.425 V with low resistors gives -19.3 dB.
     - slow_hot takes bcs resistors with wcs capacitors and HBTs;
       slow_cold keeps wcs for headroom. The crossings add slow at 85 C
       with wcs passives.
     - conversion_gain at slow_hot; crossing runs before the corners close
   * - 3
     - serious
     - The TIA clips before the pair departs from square law at slow_cold.
       The pair current only rises, each extra uA takes (1 + Rf/Rc) uA from
       Q5, and a symmetric test current read about 9 dB of false headroom.
     - I0 = 0.3 mA with Rf = 420 ohm, Rc sized for the crest current, idle
       points at the bottom of the range; the headroom bench drives the
       one-sided current i (1 - cos wt) at x_sq, and the p1db bench prints
       Q5's least current at P1dB.
     - if_headroom row with the one-sided drive; q5_min_ratio; case 9
   * - 4
     - serious
     - Offset sigma 11 to 22 mV, not 6 mV. Every npn13G2 instance has its
       own 10 % area sigma, so 8 against 2 units gives a 7.9 % ratio sigma,
       and the row fails in about 12 % of seed sets.
     - Pair 8 + 8 instances, replica 2 + 2: ratio sigma 5.6 %, about 11 mV
       at the output, 5 sigma to the limit.
     - mismatch_yield row over 200 samples; offset_mv and i0_ua per sample
   * - 5
     - minor
     - The fast_hot operating point was wrong (VBE5 0.81 to 0.83 V, not
       0.68 V), so the TIA draws 5.7 mA, loop gain is 4.5 to 8 and Cf was
       sized for the wrong loop gain.
     - Budget corrected; Cf sized from the simulated loop gain; stability
       judged at every corner.
     - stability row, every corner
   * - 6
     - minor
     - A one-unit Qr moves I0 by 10 % a sigma, 0.8 dB of gain a sigma.
     - Qr of 4 instances with Iref = 150 uA.
     - i0_ua in the mismatch bench
   * - 7
     - minor
     - Overdriven, the first TIA folds back near -19 dBm per tone at
       slow_cold and returns phase-inverted.
     - The p1db search runs to -10 dBm and reports fold-back, and keeps the
       whole sweep in its run folder (sweep.csv).
     - p1db sweeps of the signoff run of commit 8a6db88 to -12 dBm,
       datasheet section 5 (the bench now stops at P1dB, design note 33)
   * - 8
     - minor
     - CPU time underestimated: a 10 ns transient at 60 GHz needs at least
       40,000 steps and a P1dB sweep 20 to 26 points a corner.
     - Bisection for P1dB; estimate corrected.
     - CI wall time recorded in the README
   * - 9
     - serious
     - The Rc rule for the crest current has no solution at the planned Rf.
       At slow_cold, H = 0.28 V and a crest of 1.47 I0 = 0.44 mA give
       0.20 V across Rf, so Q5 stays on only for Rc under 77 ohm and keeps
       half its current for no Rc. Rf near 265 ohm would meet the rule at a
       cost of about 4 dB of gain.
     - Held on the schematic, and worse: the kit's pair stays near square
       law far past any TIA range, so lowering Rf keeps the TIA first. Fixed
       for the locked row by IF degeneration of the pair (R_t, section 2),
       which makes the pair depart first. Q5 still keeps only 13 to 39 % of
       its current at P1dB, so the half-current rule stays open.
     - if_headroom row; project row tia_crest_current (pending); design
       note 3

Checked and found sound in the same review: breakdown (highest VCE about
1.31 V, 1.47 V with Iref absent), self-heating (Q5 rises about 14 K at
fast_hot), start-up (one operating point), S11, the Rf Cf pole (at least
6.5 GHz) and power at typical.

2 Review of the IF degeneration
===============================

R_t was added to the squaring pair, the replica and Qr after the first
circuit showed the TIA clipping first (case 9). The amended plan was then
reviewed from the specification, the plan and the amendment alone, by hand
calculation on the kit's models with no simulation. The table below gives
its findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 17

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 10
     - serious
     - With ideal exponential junctions, R_t cancels the pair's own
       expansion, so at slow_cold the output departs near -22 dBm only when
       Q5 is cut off, and if_headroom fails.
     - None taken. The case assumes the pair expands to +1 dB near a = 0.7
       without R_t, which the kit's VBIC model does not do (within 1 dB up to
       -12 dBm at slow_cold, pairlaw bench). With R_t the schematic gives
       if_headroom +3.35 dB at slow_cold and +1.64 dB worst.
     - if_headroom row, every corner; pairlaw bench
   * - 11
     - minor
     - R_t and the lower Z_T leave about 3 dB of gain margin at slow_hot
       before extraction.
     - Accepted for the schematic (-13.47 dB against -17 dB); the margin is
       judged again on the extracted core.
     - conversion_gain row on the extracted core (pending with the layout)
   * - 12
     - minor
     - Emitter wiring that does not scale with the R_t units shifts the
       pair against the replica by 0.72 % a 0.5 ohm, about 1.9 mV at the TIA.
     - Layout rule: the e_sq bus gets a quarter of the resistance of e_ref
       and e_r, with R_t tapped at the centroid.
     - mismatch_yield on the extracted core; written into the core layout's
       pending row

The review also found these sound by hand: the mirror ratio over corners
(units in parallel against units in series, contacts included), the offset
(11.8 mV a sigma at slow_cold, 5.1 sigma to the limit), squaring VCE and the
highest VCE, e_sq at 60 GHz with a 5 % pair imbalance, common-mode
stability, the TIA loop, start-up and power.

3 Review of the first circuit
=============================

The first whole circuit was read as netlists and signed off once on a clean
clone, on the schematic. The table below gives its findings, numbered C1 to
C5, with the fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 17

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious, no row
     - Past P1dB the IF output folds back. At slow_cold it peaks near
       -20 dBm per tone and falls by about 16 dB by -14 dBm, so a strong
       signal reads as a weak one.
     - No circuit change, because no row asks for it. The p1db bench keeps
       its coarse sweep (sweep.csv) and prints foldback_dbm, and the
       overdrive behaviour goes into the datasheet.
     - p1db sweeps of the signoff run of commit 8a6db88 at every corner,
       datasheet section 5 (the bench now stops at P1dB and prints
       foldback_dbm only where its own runs fall, design note 33)
   * - C2
     - minor
     - The mismatch bench read the squaring VCE from x_sq to ground, but
       R_t lifts the emitters, and its comment said they were grounded.
     - e_sq and e_ref are test ports of the core, and the bench reads each
       VCE from collector to emitter.
     - mismatch_yield row, 200 samples at slow_cold
   * - C3
     - minor
     - The startup bench printed settle_ns = -1 at every corner.
     - settle_ns is counted from the end of the supply ramp and is never
       negative.
     - startup bench, every corner
   * - C4
     - minor
     - One p1db job (811 s at slow_hot) was the whole critical path of CI,
       before extraction and faults were added.
     - The coarse sweep and the chain test take fewer points, with a
       before-and-after run at slow_cold and slow_hot (design note 8).
     - CI wall time in the README
   * - C5
     - open
     - The project row tia_crest_current was unmet. Q5 kept 13 to 39 % of
       its idle current at P1dB against 50 %.
     - R_t raised from 10 to 24 ohm over four recorded attempts, so the
       pair compresses earlier and its crest current at P1dB is smaller.
       Q5 keeps 53 to 56 % on the extracted core (design note 6).
     - tia_crest_current and p1db rows, every corner

4 Review of the layout and model plan
=====================================

The layout and model plan was reviewed from the specification, the plan and
the as-built netlists, with short ngspice runs and no layout. The table
below gives its findings, numbered L1 to L4.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 17

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - The extracted core is one flat subcircuit in which units sharing
       nets lose their names. The p1db bench's Q5 probes and its lookup of
       subcircuit tia, and the mismatch bench's Q1 probes, would fail at
       every corner, taking four rows with them.
     - Every bench reads core ports and core-level nets only. Q5's current
       is (vcc - tia_p)/Rc less the current into the fb_p port, with Rc
       measured at the run's corner, and the pair current is v(e_sq)/R_t.
       The first layout was extracted and the p1db and mismatch benches
       ran on it at typical before the core's layout key was kept.
     - p1db and mismatch benches on the extracted core (signoff run)
   * - L2
     - serious
     - A model fitted at -40 dBm with no R_t compression misses by 0.35 dB
       at slow_hot and cannot show the fold-back.
     - The squaring term carries k_sq x^2 / (1 + x^2/x_c^2), with k_sq and
       x_c fitted at each corner from the pair's beat current at -40 and
       -28 dBm, and the DC rise passes the one-sided clip. The model agrees
       within 0.122 dB at -35 dBm (fast_hot) and within 0.4 dB up to
       -20 dBm at every corner. The datasheet's output curve is the p1db
       sweep on transistors with the model beside it, and shows the
       transistors folding back further than the model above -16 dBm.
     - model_agreement row at every corner (signoff run of commit
       7f5149f), make sweep (doc/sweep.csv)
   * - L3
     - minor
     - CI had no time margin once extraction, dummies and faults were
       added, and a fault aimed at p1db would add 15 minutes.
     - The p1db sweep is shorter, and the planted faults aim at LVS and at
       a short bench.
     - CI wall time in the README
   * - L4
     - minor
     - Extraction is capacitance only, so wiring resistance in the R_t
       loop is never simulated. A 0.3 ohm ground segment shared with Q5's
       emitters would weaken the R_t feedback by about 15 %.
     - R_t, C_B and Qr's R_t return to one local ground bar on the C_B
       plate, strapped to the main ground apart from Q5's emitters.
       layout/core.py prints the squares of each emitter bus and of each
       return.
     - tests/test_layout.py holds the 1:4 bus ratio

5 Review of the margin and receiver plan
========================================

The plan for more margin on the extracted core, a receiver front end and
power-down was reviewed from the specification, the plan, the as-built
netlists and the datasheet, with short ngspice runs of the schematic core
and buffer and of the thick-oxide switches. The table below gives its
findings, numbered B1 to B5. B1 bears on the down-converter and is covered
on the extracted core. B2 to B5 bear on the front end (LNA, balun and
power-down) and are covered by the receiver's project rows, which run with
the core extracted and the LNA, balun and switches as schematics (run C,
``make check`` of commit 09f265b).

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 17

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - A DC feed into x_sq lets Rf grow, but the swing across Rc limits Q5
       before if_headroom does. At slow_cold, Rf raised 1.12, 1.26 and 1.41
       times, with Cf lowered in proportion and the feed holding tia_p,
       leaves Q5 0.508, 0.471 and 0.432 of its idle current at P1dB for
       +0.9, +1.9 and +2.8 dB of Z_T. A feed resistor from vcc also tracks
       the supply. At fast_hot it lowers tia_p by a further 92 mV, out_p
       falls from 0.258 to 0.180 V and the followers lose 30 % of their
       current.
     - The feed is a mirror of iref, not a resistor from vcc, and is sized
       on the swing across Rc with tia_crest_current held. More feed than
       150 uA did not hold Q5's crest current (design note 18), so the
       feed is 150 uA, Rf is 1.25 times (500 ohm) and Rc fell to 75 ohm.
       R_E was re-sized for the output level. Run B (commit 8a6db88) gives
       -13.60 dB at slow_hot and tia_crest_current 0.501.
     - tia_crest_current, if_headroom and conversion_gain rows and the
       project rows conversion_gain_margin, p1db_margin and
       if_headroom_margin, on the extracted core, and the mismatch bench
       carrying the feed's units
   * - B2
     - serious
     - The beat stays below the converter's own output noise. The receiver
       gain is rx CG = 2 G_net - 20 dB + CG(-35 dBm), with G_net the LNA
       gain less the balun loss. An 18 dB LNA and a 2 dB balun give
       +2.4 dB at typical and -4.0 dB at slow_hot. At -55 dBm per tone the
       beat is then -52.6 dBm against -48.5 dBm of output noise in 2 GHz
       (26.5 nV/rtHz), an SNR of -4 dB. The LNA's own noise at 6 dB NF
       would allow +14 dB, so the converter's noise dominates by 18 dB and
       a noise figure row alone says nothing about the link.
     - The LNA is budgeted from an rx SNR row, the beat over the output
       noise from 0.1 to 2 GHz with the LNA's noise beaten against the
       carrier added, stated as an estimate. 10 dB of SNR at -55 dBm per
       tone needs G_net near 23 dB at typical and 25 dB at slow_hot, which
       takes two cascode stages or three stages.
     - rx_snr (typical) and rx_conversion_gain (every corner) rows of the
       rx bench. Three cascode stages give G_net of 23.3 to 29.8 dB, so the
       receiver gives 13.15 dB or more at every corner and an estimated
       SNR of 15.19 dB at typical (design note 29). At that gain the front
       end's noise beaten against the tones (-39.4 dBm in 0.1 to 2 GHz at
       typical) exceeds the converter's idle output noise (-48.7 dBm), so
       with three stages the LNA's noise figure does bear on the SNR
   * - B3
     - serious
     - Every bench drives iref from an ideal 150 uA source. In power-down
       a shunt switch still draws the 150 uA, 15 times the limit. A series
       switch lets ngspice force the node into junction breakdown (NMOS)
       or to vcc + 0.6 V through the n-well (PMOS), which reads as a false
       pass. A thick-oxide NMOS series switch also fails when on, because
       at slow_cold it conducts nothing with 0.545 V of VGS. A DC feed left
       on the unswitched vcc drives 0.2 to 0.4 mA into Q5's base in
       power-down.
     - The power-down benches model the reference as a real source, a PMOS
       mirror output with compliance and its own power-down, and the row
       states that condition. A series switch in the iref path is a PMOS
       sized for at most 0.1 V at slow_cold. The DC feed sits behind the
       supply header.
     - pd_current row (pd bench, iref and iref_lna from thick-oxide PMOS
       mirrors that power down, 0.90 uA at worst) and pd_wake row
       (pdwake bench). The DC feed sits behind a 40 mm header in
       cells/pdctl.sp
   * - B4
     - serious
     - The LNA compresses before the squarer at the hot corners. The
       squarer's P1dB at its pads is -19.0 dBm at slow_hot and -19.2 dBm
       at fast_hot, so the LNA must deliver -17 dBm per tone. With -30 dBm
       input P1dB and 18 dB of gain its single-tone output P1dB is near
       -13 dBm. Two equal tones compress it 4.8 dB earlier and the beat
       loses 2 dB for each dB, so the receiver would depart near -38 dBm
       per tone at rf_in, set by the LNA.
     - The LNA is budgeted by its output P1dB at every corner, at least
       -6 dBm for one tone, and is checked with two tones.
     - lna_op1db row at every corner (-3.91 dBm at worst, slow_hot), from the
       lnap1db bench, which also prints the two-tone point and the
       receiver's departure from square law (rx_departure_dbm). No
       rx_p1db row was added, and the gain step that would widen the range
       is not built
   * - B5
     - serious
     - Common-emitter stages with inductive loads to vcc idle at a VCE of
       1.56 V at 1.575 V. The tones swing each collector by 0.13 to 0.18 V
       at the top of the range, so VCE peaks at 1.69 to 1.74 V, above the
       npn13G2's 1.6 V and the specification's rule that no HBT sees its
       breakdown voltage.
     - Cascoded or stacked stages keep every idle VCE near 1.0 V or less.
       The largest VCE of each LNA device is printed from a transient at
       fast_hot at the receiver's P1dB.
     - lna_vce row at fast_hot (1.133 V), from the lnap1db bench at the
       receiver's departure level. Every idle VCE is near 1.0 V or less

The same review found these sound: a thick-oxide PMOS header of about
4.5 mm gives 3 ohm at typical, which Rc absorbs, a thick-oxide NMOS foot
switch gives 3.4 ohm per mm at slow_cold, off leakage is about 13 nA per mm
at fast_hot, and C_B recharges in about 12 ns after power-down. The compact
pair array and the DC feed together are estimated at -14.1 to -13.0 dB of
conversion gain at slow_hot, and neither alone reaches -14 dB.

6 Review of the receiver and the gain-control plan
===================================================

Findings D1 to D6 come from a reading of the receiver as built (LNA,
balun and power-down, run C): its netlists, benches, measurement scripts
and S-parameter curves, and a clean-clone run of commit 089f6b5. The
gain-control plan written from them was then reviewed by reading and hand
calculation, with no simulation, which gave E1 to E5. F1 is a gap in how
the documents name the IF load. The table below gives each finding, the fix
taken and the row or run that covers it, from run D (see README, section 6)
unless it names another.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 17

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - At one gain the receiver worked from about -59.4 dBm per tone (SNR
       10 dB, estimate) to -52.1 dBm (1 dB departure) at typical and from
       -53.5 to -43.9 dBm at slow_hot. The two ranges overlapped by about
       1.4 dB, and at -55 dBm slow_hot's SNR was 8.2 dB.
     - Current steering in LNA stages 1 and 2 from one analog pin, vgc
       (cells/lna.sp), so that the range moves with the setting. Floor
       units set the least gain by a ratio of units (design note 39).
     - lna_gain_range, rx_departure_min_gain and rx_sensitivity rows; the
       range at one gain per corner in the datasheet, section 10.5
   * - D2
     - serious
     - All three LNA loads peaked above the band, so the LNA's gain rose
       5.8 dB from 58 to 64 GHz at typical and 7.2 dB at fast_hot, which
       square law doubles in the beat. No row read it.
     - Loads stagger-tuned: stages 1 and 2 peak above the band and stage 3
       with the output network below it (design notes 36 and 41). A
       common-mode trap at the balun's pads holds its balance into the
       converter (design note 44).
     - rx_flatness row at typical, printed at every corner by
       rx_flatness_corners
   * - D3
     - serious
     - Q5 kept 0.0001 of margin on its crest current, so the power-down
       header grew to 40 mm of thick-oxide PMOS.
     - Belongs to the converter's drawing (Rc and Rf trimmed with the core
       redrawn), which is not part of this step.
     - open: tia_crest_current still reads 0.5001 at slow_hot and the
       header stays 40 mm
   * - D4
     - minor
     - The receiver's conversion gain at -55 dBm per tone spanned 13.15 to
       31.30 dB over the corners.
     - The gain control absorbs the spread. The datasheet gives the gain
       law at every corner, from which the vgc of a set output level is
       read.
     - datasheet, section 10.4 (gain against vgc at the four corners)
   * - D5
     - minor
     - iref_lna must be proportional to absolute temperature and comes from
       outside, so the reference's own spread adds to the LNA's.
     - The datasheet states the requirement. An on-chip reference is later
       work.
     - datasheet, section 10.2 (pin table)
   * - D6
     - minor
     - lna_stability reads mu near 1.05 with ideal grounds and supply. The
       shared returns of a drawn LNA may break it.
     - The drawn LNA's stability bench will hold the drawn returns.
     - open: the LNA is not drawn
   * - E1
     - serious
     - At full gain, fast_hot and -30 dBm per tone the LNA of run C reached
       2.25 to 2.5 V of VCE. Steering in stages 1 and 2 does not bound stage
       3, and a gain loop that starts at full gain drives it there.
     - Stage 3's tank is fed through 30 ohm and four diode-connected units
       clamp its collector (design note 37). The row reads vgc = 0 and 15 dB
       under full gain. Stage 1 steers first, so stage 2 still runs near
       full gain there (design note 40). The datasheet gives the largest
       safe input per vgc and says that a gain loop starts from vgc = 0.
     - lna_vce_overdrive row at fast_hot; ``make safeinput`` record in the
       datasheet, section 10.4
   * - E2
     - serious
     - With stage 1 at a 0.5 dB budget two tones cost 1.0 dB of beat, the
       converter adds about 0.17 dB, and the departure at vgc = 0 reads
       about -30.7 dBm and fails. A compression row read at the departure
       lands at about 0.5 dB by construction.
     - The LNA's compression is read at fixed tones of -30 dBm against its
       gain at -70 dBm, at most 0.4 dB, with a range of at least 32 dB.
     - lna_compression_min_gain and rx_departure_min_gain rows (mingain
       bench)
   * - E3
     - serious
     - 3 dB of beat flatness leaves nothing for the converter's own 0.6 dB,
       and holding every corner by low Q would cost about 8 dB at slow_hot.
     - Staggered tanks aimed at about 1 dB of LNA spread at typical, the
       row judged at typical and printed at every corner.
     - rx_flatness row; rx_conversion_gain at slow_hot
   * - E4
     - serious
     - A departure search at vgc = 0 started from the full-gain departure
       plus the range begins near -14 dBm at slow_hot, finds no crossing,
       or anchors inside stage 1's compression.
     - A bench of its own (tools/mingain.py): the LNA's gain at -70 dBm, an
       anchor 42 dB down at the pads, a bracket at -31.5 and -28.5 dBm and
       at most five two-tone runs, the anchor's own LNA compression counted.
     - rx_departure_min_gain row at every corner
   * - E5
     - serious
     - The new rows would add 50 to 70 CPU minutes and take make check to
       29 to 32 minutes.
     - Flatness from one ac run, the -58 dBm SNR scaled from the -55 dBm
       noise split, the departure search in its own short bench, and the
       p1db and model benches shortened first (design note 33).
     - the README's clean-clone wall time, 1363 s of ``make check`` in
       run D
   * - F1
     - minor
     - Pin tables and Load row never said the DC-coupled 100 ohm IF load
       floats; one returned to gnd draws DC from the followers.
     - Both now name a floating load.
     - datasheet sections 2, 3, 10.2; README sections 3, 6
