* ----------------------------------------------------------------------------
* tia.sp  shunt-feedback IF transimpedance amplifier
* ----------------------------------------------------------------------------
.subckt tia x_sq x_ref fb_p fb_n tia_p tia_n vcc gnd

* main half
* Q5, 8 unit instances, about 0.6 mA each at typical
xq5a tia_p x_sq gnd gnd npn13G2 Nx=1
xq5b tia_p x_sq gnd gnd npn13G2 Nx=1
xq5c tia_p x_sq gnd gnd npn13G2 Nx=1
xq5d tia_p x_sq gnd gnd npn13G2 Nx=1
xq5e tia_p x_sq gnd gnd npn13G2 Nx=1
xq5f tia_p x_sq gnd gnd npn13G2 Nx=1
xq5g tia_p x_sq gnd gnd npn13G2 Nx=1
xq5h tia_p x_sq gnd gnd npn13G2 Nx=1

* Rc = 2 units in parallel, 75 ohm, sets Q5 current and loop gain
* Lowered from 82 ohm, so Q5 idles at more current and still keeps half
* of it at P1dB with the larger Rf (tia_crest_current).
xrc1a vcc tia_p gnd rppd w=4e-6 l=2.05e-6
xrc1b vcc tia_p gnd rppd w=4e-6 l=2.05e-6

* Rf = 2 units in parallel, 500 ohm, 1.25 times the value without the feed
* The feed keeps tia_p near its old level. Q5's least current at P1dB sets
* how far Rf can grow (tia_crest_current).
xrf1a fb_p x_sq gnd rppd w=2e-6 l=7.47e-6
xrf1b fb_p x_sq gnd rppd w=2e-6 l=7.47e-6

* Cf = 4 units, 28 fF, below 1/Rf scaling to win back the IF bandwidth
* that the feed's drains take from x_sq
xcf1a fb_p x_sq cap_cmim w=2.12e-6 l=2.12e-6
xcf1b fb_p x_sq cap_cmim w=2.12e-6 l=2.12e-6
xcf1c fb_p x_sq cap_cmim w=2.12e-6 l=2.12e-6
xcf1d fb_p x_sq cap_cmim w=2.12e-6 l=2.12e-6

* replica half, a quarter of the main half
xq6a tia_n x_ref gnd gnd npn13G2 Nx=1
xq6b tia_n x_ref gnd gnd npn13G2 Nx=1

* 4 Rc and 4 Rf, 2 units in series each
xrc2a vcc   rc2_m gnd rppd w=4e-6 l=2.05e-6
xrc2b rc2_m tia_n gnd rppd w=4e-6 l=2.05e-6
xrf2a fb_n  rf2_m gnd rppd w=2e-6 l=7.47e-6
xrf2b rf2_m x_ref gnd rppd w=2e-6 l=7.47e-6

* Cf / 4
xcf2  fb_n  x_ref cap_cmim w=2.12e-6 l=2.12e-6
.ends tia
