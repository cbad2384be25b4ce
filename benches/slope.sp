* verity_beat slope bench
* ----------------------------------------------------------------------------
* slope.sp  IF power at -45 and -35 dBm per tone
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include benches/fixture.inc

.options reltol=1e-4
.save v(out_p) v(out_n)

* tools/ifmeas.py slope takes slope_low.dat as -45 dBm and slope_high.dat as -35 dBm
.control
set num_threads=1

alterparam prf=-45
reset
tran 0.25p 10n 0 0.25p
wrdata slope_low.dat v(out_p)-v(out_n)

alterparam prf=-35
reset
tran 0.25p 10n 0 0.25p
wrdata slope_high.dat v(out_p)-v(out_n)
.endc

.end
