* ----------------------------------------------------------------------------
* verity_beat.sp  top level: match, core and buffer
* ----------------------------------------------------------------------------

* TIA loops close here so the stability bench can break them.
* A deck includes this file after match.sp, core.sp, buffer.sp and pdctl.sp; it
* includes none of them itself, so a drawn core is never shadowed.
.subckt verity_beat pad_p pad_n iref pd out_p out_n vcc gnd
xmatch  pad_p pad_n match_p match_n match

* rf feed resistance inside the core, as layout/core.py computes it
* Extraction is capacitance only, and at 60 GHz the feed sits in series with
* the bases' capacitance, where each ohm costs about 0.7 dB of gain. So the
* feed is carried here as an estimated wire load, held to the layout's
* figure by tests/test_layout.py.
rwire_p match_p rf_p 0.574
rwire_n match_n rf_n 0.584

* power-down: the header feeds the core, en opens the followers' feet
xpdctl  pd vcc vcc_core en gnd pdctl

xcore   rf_p rf_n iref tia_p tia_n tia_p tia_n x_sq x_ref e_sq e_ref vcc_core gnd core
xbuffer tia_p tia_n en out_p out_n vcc gnd buffer
.ends verity_beat
