.subckt lna rf_in lna_out iref_lna pd vcc gnd
rload lna_out gnd 50
.ends lna
