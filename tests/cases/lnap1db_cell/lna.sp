* two-stage test cell
.subckt lna rf_in lna_out iref_lna vgc pd vcc gnd
xqr iref_lna vref er gnd npn13G2 Nx=1
xq1a_0 m1 b1 e1 gnd npn13G2 Nx=1
xq1a_1 m1 b1 e1 gnd npn13G2 Nx=1
xq1b_0 c1 vcas1 m1 gnd npn13G2 Nx=1
xq2a_0 m2 b2 gnd gnd npn13G2 Nx=1
xq2b_0 c2 vcas2 m2 gnd npn13G2 Nx=1
lc1 vcc c1 100p
.ends lna
.subckt other a b gnd
xq9 a b gnd gnd npn13G2 Nx=1
.ends other
