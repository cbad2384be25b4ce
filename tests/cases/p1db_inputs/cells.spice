* netlist stand-in: the tia subcircuit with its Q5 instances
.subckt tia x_sq x_ref fb_p fb_n tia_p tia_n vcc gnd
xq5a tia_p x_sq gnd gnd npn13G2 Nx=1
xq5b tia_p x_sq gnd gnd npn13G2 Nx=1
xq6a tia_n x_ref gnd gnd npn13G2 Nx=1
.ends tia
