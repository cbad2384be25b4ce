verity-beat receiver bench
* ----------------------------------------------------------------------------
* rx.sp  receiver beat, gain, SNR estimate and power at -55 dBm per tone
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp
.include cells/verity_beat_rx.sp
.include benches/rx_source.inc

.options reltol=1e-4
.save v(out_p) v(out_n) v(xdut.pad_p) v(xdut.pad_n) v(xdut.lna_out) v(vcc) i(vcc)

* ----------------------------------------------------------------------------
* SNR estimate
* ----------------------------------------------------------------------------

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the SNR is built from two small-signal noise runs at the idle
* operating point (the SIN sources sit at 0 V there, the 50 ohm source stays).
*  1. The receiver's own output noise, v(out_p,out_n) from 0.1 to 2 GHz on a
*     25 MHz grid, integrated by the trapezoid rule.
*  2. The differential noise at the pads from 58 to 62.5 GHz, which the
*     squarer beats against both tones into the same IF band. tools/rxmeas.py
*     converts it with the squaring coefficient of the transient (the beat at
*     the output over the product of the tone amplitudes at the pads).
* Left out: the converter's own noise under drive, noise folded down from the
* tones' harmonics and the noise-by-noise product. The pad noise also holds
* the converter's own input noise, so that part is counted twice.

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1

* 2 ns settling and a 4 ns window, read by tools/rxmeas.py
* Two IF periods give lines in 250 MHz bins, which still place the beat
* between its neighbours, at 60 % of the beat bench's run time.
tran 0.25p 6n 0 0.25p
wrdata rx.dat v(out_p)-v(out_n)

* gain budget taps
wrdata rx_pads.dat v(xdut.pad_p)-v(xdut.pad_n)
wrdata rx_lna.dat  v(xdut.lna_out)

* vcc also feeds both references
let supply_mw = -v(vcc)*i(vcc)*1e3
meas tran power_mw avg supply_mw from=2n to=6n

* A .save list leaves the noise analysis with nothing to save.
save all

* ngspice refuses an input source with no AC magnitude, though the output
* density does not use it. Each noise run leaves its integrated plot current,
* so the spectrum is one plot back.
alter @vlo[acmag] = 1
noise v(out_p,out_n) vlo lin 77 100meg 2g
setplot previous
wrdata rx_noise_out.dat onoise_spectrum

noise v(xdut.pad_p,xdut.pad_n) vlo lin 181 58g 62.5g
setplot previous
wrdata rx_noise_pads.dat onoise_spectrum
.endc

.end
