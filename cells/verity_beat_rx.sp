* ----------------------------------------------------------------------------
* verity_beat_rx.sp  receiver top level: LNA, balun and converter
* ----------------------------------------------------------------------------

* A deck includes this file after verity_beat.sp and the cells; it includes
* none of them itself, so the cells that signoff supplies are never shadowed.
.subckt verity_beat_rx rf_in iref iref_lna vgc pd out_p out_n vcc gnd
xlna   rf_in lna_out iref_lna vgc pd vcc gnd lna
xbalun lna_out pad_p pad_n gnd balun
xconv  pad_p pad_n iref pd out_p out_n vcc gnd verity_beat
.ends verity_beat_rx
