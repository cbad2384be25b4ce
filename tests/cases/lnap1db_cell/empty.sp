.subckt lna rf_in lna_out iref_lna vgc pd vcc gnd
rload lna_out gnd 50
.ends lna
