* ----------------------------------------------------------------------------
* refsource.inc  switched reference current sources for the pd benches
* ----------------------------------------------------------------------------

* A thick-oxide PMOS mirror from vcc stands for the reference generator, so
* the pin sees a real output with its compliance. Its master current falls
* to zero while pd is high. Unlike an ideal source into an opened pin, the
* mirror then forces no node.
.param iref_master = 150u

* ptat = 1 scales the master with absolute temperature from 27 C, as the
* receiver benches feed iref_lna
.subckt refsource pd out vcc gnd ptat=0

* master current, off with pd
bmaster gate gnd i = {iref_master}*(1 + {ptat}*((temper + 273.15)/300.15 - 1))*(1 - min(max(v(pd, gnd)/{vdd}, 0), 1))

* 1:1 mirror, 100/1 um a side, long for a high output resistance
xmdiode gate gate vcc vcc sg13_hv_pmos w=100e-6 l=1e-6 ng=10 as=2.2e-11 ad=1.9e-11 ps=124.4e-6 pd=103.8e-6
xmout   out  gate vcc vcc sg13_hv_pmos w=100e-6 l=1e-6 ng=10 as=2.2e-11 ad=1.9e-11 ps=124.4e-6 pd=103.8e-6
.ends refsource
