* ----------------------------------------------------------------------------
* source.inc  supply, reference current and balanced 60 GHz source
* ----------------------------------------------------------------------------

* open-circuit differential amplitude for the available power per tone
.param prf  = -35
.param plo  = {prf}
.param flo  = 60g
.param frf  = 60.5g
.param alo  = {sqrt(8*100*1e-3*10**(plo/10))}
.param arf  = {sqrt(8*100*1e-3*10**(prf/10))}

* supply and reference current
vcc  vcc 0 {vdd}
iref vcc iref 150u

* balanced source, 50 ohm a side
vlo_p slo_p 0     sin(0 {alo/2}  {flo})
vrf_p srf_p slo_p sin(0 {arf/2}  {frf})
vlo_n slo_n 0     sin(0 {-alo/2} {flo})
vrf_n srf_n slo_n sin(0 {-arf/2} {frf})
rs_p  srf_p pad_p 50
rs_n  srf_n pad_n 50
