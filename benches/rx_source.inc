* ----------------------------------------------------------------------------
* rx_source.inc  supply, references and 50 ohm two-tone source
* ----------------------------------------------------------------------------

* open-circuit amplitude for the available power per tone into 50 ohm
.param prf  = -55
.param plo  = {prf}
.param flo  = 60g
.param frf  = 60.5g
.param alo  = {sqrt(8*50*1e-3*10**(plo/10))}
.param arf  = {sqrt(8*50*1e-3*10**(prf/10))}

* supply and both reference currents, all drawn from vcc
vcc      vcc 0 {vdd}
iref     vcc iref     150u
biref_lna vcc iref_lna i=150u*(temper + 273.15)/300.15

* power-down held low, full gain unless a bench alters vgc_v
.param vgc_v = {vdd}
vpd  pd 0 0
vvgc vgc 0 {vgc_v}

* single-ended source
vlo slo 0   sin(0 {alo} {flo})
vrf srf slo sin(0 {arf} {frf})
rs  srf rf_in 50

xdut rf_in iref iref_lna vgc pd out_p out_n vcc 0 verity_beat_rx

* 100 ohm differential load with 50 fF a side
rl   out_p out_n 100
cl_p out_p 0 50f
cl_n out_n 0 50f
