* ----------------------------------------------------------------------------
* verity_beat.sp  top level: match, core and buffer
* ----------------------------------------------------------------------------

* TIA loops close here so the stability bench can break them.
* A deck includes this file after match.sp, core.sp and buffer.sp; it
* includes none of them itself, so a drawn core is never shadowed.
.subckt verity_beat pad_p pad_n iref out_p out_n vcc gnd
xmatch  pad_p pad_n rf_p rf_n match
xcore   rf_p rf_n iref tia_p tia_n tia_p tia_n x_sq x_ref e_sq e_ref vcc gnd core
xbuffer tia_p tia_n out_p out_n vcc gnd buffer
.ends verity_beat
