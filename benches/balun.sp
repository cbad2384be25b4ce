verity-beat balun bench
* ----------------------------------------------------------------------------
* balun.sp  balun loss and imbalance, 58 to 64 GHz
* ----------------------------------------------------------------------------
.include cells/verity_beat.sp

* ----------------------------------------------------------------------------
* Balun into 50 ohm a side
* ----------------------------------------------------------------------------

vsa  sa 0 dc 0 ac 1
rsa  sa ina 50
xba  ina pa na 0 balun
rla_p pa 0 50
rla_n na 0 50

* ----------------------------------------------------------------------------
* Balun into the converter
* ----------------------------------------------------------------------------

* The 0 V sources only read the pad currents.
vcc  vcc 0 {vdd}
iref vcc iref 150u
vpd  pd 0 0

vsb  sb 0 dc 0 ac 1
rsb  sb inb 50
xbb  inb pb nb 0 balun
vip  pb pad_p 0
vin  nb pad_n 0
xdut pad_p pad_n iref pd out_p out_n vcc 0 verity_beat

rl   out_p out_n 100
cl_p out_p 0 50f
cl_n out_n 0 50f

.save v(sa) v(ina) v(pa) v(na) v(sb) v(inb) v(pad_p) v(pad_n) i(vip) i(vin)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* 1 V open circuit behind 50 ohm is 2.5 mW available. Loss is that over the
* differential power delivered, so common-mode power counts as lost.
* Imbalance is the ratio of pad_p to pad_n against equal and opposite.

.control
set num_threads=1
ac lin 61 58g 64g

* into 50 ohm a side
let vd_a       = v(pa) - v(na)
let loss_a     = -db(vd_a) - 10*log10(2)
let ratio_a    = -v(pa)/v(na)
let amp_a      = abs(db(ratio_a))
let phase_a    = abs(ph(ratio_a))*180/pi
let s11_a      = db((2*v(ina) - v(sa))/v(sa))
meas ac loss_db       max loss_a
meas ac imbalance_db  max amp_a
meas ac imbalance_deg max phase_a
meas ac s11_db        max s11_a

* into the converter
let vd_b       = v(pad_p) - v(pad_n)
let id_b       = (i(vip) - i(vin))/2
let pd_b       = 0.5*real(vd_b*conj(id_b))
let loss_b     = -10*log10(pd_b/2.5e-3)
let ratio_b    = -v(pad_p)/v(pad_n)
let amp_b      = abs(db(ratio_b))
let phase_b    = abs(ph(ratio_b))*180/pi
let s11_b      = db((2*v(inb) - v(sb))/v(sb))
meas ac conv_loss_db       max loss_b
meas ac conv_imbalance_db  max amp_b
meas ac conv_imbalance_deg max phase_b
meas ac conv_s11_db        max s11_b
.endc

.end
