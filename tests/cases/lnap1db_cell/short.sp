.subckt lna rf_in lna_out iref_lna vgc pd vcc gnd
xq1 m1 b1 npn13G2
.ends lna
