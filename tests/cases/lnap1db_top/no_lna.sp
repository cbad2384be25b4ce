.subckt verity_beat_rx rf_in iref iref_lna vgc pd out_p out_n vcc gnd
xbalun rf_in pad_p pad_n gnd balun
xconv  pad_p pad_n iref pd out_p out_n vcc gnd verity_beat
.ends verity_beat_rx
