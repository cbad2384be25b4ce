* verity_beat beat bench
* ----------------------------------------------------------------------------
* beat.sp  conversion gain at -35 dBm per tone
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include benches/fixture.inc

.options reltol=1e-4
.save v(out_p) v(out_n) v(xdut.rf_p) v(xdut.rf_n) v(xdut.tia_p) v(xdut.tia_n)

* 2 ns settling and an 8 ns window, read by tools/ifmeas.py beat
.control
set num_threads=1
tran 0.25p 10n 0 0.25p
wrdata beat.dat v(out_p)-v(out_n)

* gain budget taps
wrdata beat_rf.dat v(xdut.rf_p)-v(xdut.rf_n)
wrdata beat_tia.dat v(xdut.tia_p)-v(xdut.tia_n)
.endc

.end
