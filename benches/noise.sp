verity-beat noise bench
* ----------------------------------------------------------------------------
* noise.sp  IF output noise at idle and poly resistor noise
* ----------------------------------------------------------------------------

.include cells/verity_beat.sp
.include benches/fixture.inc

* tones off, 50 ohm source resistors kept
.param alo = 0
.param arf = 0

* one Rf unit of the TIA and one R_t unit of the pair, each alone on a
* 100 uA test current
xrppd n_rppd 0 0 rppd w=2e-6 l=7.47e-6
xrsil n_rsil 0 0 rsil w=1e-6 l=5.68e-6
irppd 0 n_rppd dc 100u ac 1
irsil 0 n_rsil dc 100u ac 1

* ngspice's own temperature in C
btemp n_temp 0 v=temper

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1

* resistances and temperature at the corner
op
let rppd_ohm = v(n_rppd) / 100u
let rsil_ohm = v(n_rsil) / 100u
let temp_k   = v(n_temp) + 273.15
print rppd_ohm rsil_ohm
set rppd_ohm = "$&rppd_ohm"
set rsil_ohm = "$&rsil_ohm"
set temp_k   = "$&temp_k"

* IF output noise
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is the noise at the idle operating point with both
* tones off, an estimate of the noise under drive. ngspice refuses an input
* source with no AC magnitude, though the output density does not use it.
alter @vlo_p[acmag] = 1
noise v(out_p,out_n) vlo_p lin 1 100meg 100meg
let out_noise_100m_nv = 1e9 * onoise_spectrum
print out_noise_100m_nv

noise v(out_p,out_n) vlo_p lin 1 500meg 500meg
let out_noise_nv = 1e9 * onoise_spectrum
print out_noise_nv

noise v(out_p,out_n) vlo_p lin 1 2g 2g
let out_noise_2g_nv = 1e9 * onoise_spectrum
print out_noise_2g_nv

* open-circuit resistor noise over sqrt(4 k T R)
noise v(n_rppd) irppd lin 1 500meg 500meg
let rppd_noise_ratio = onoise_spectrum / sqrt(4 * boltz * $temp_k * $rppd_ohm)
print rppd_noise_ratio

noise v(n_rsil) irsil lin 1 500meg 500meg
let rsil_noise_ratio = onoise_spectrum / sqrt(4 * boltz * $temp_k * $rsil_ohm)
print rsil_noise_ratio
.endc

.end
