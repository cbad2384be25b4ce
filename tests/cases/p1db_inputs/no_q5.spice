* netlist stand-in without Q5
.subckt tia x_sq x_ref fb_p fb_n tia_p tia_n vcc gnd
xq6a tia_n x_ref gnd gnd npn13G2 Nx=1
.ends tia
