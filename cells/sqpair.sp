* ----------------------------------------------------------------------------
* sqpair.sp  balanced squaring pair and quarter replica
* ----------------------------------------------------------------------------
.subckt sqpair rf_p rf_n vbias x_sq x_ref e_sq e_ref gnd

* main pair, Q1 on rf_p and Q2 on rf_n, 8 unit instances each
* 37.5 uA an instance keeps qb near 1 and gm RE near 0.04
xq1a x_sq rf_p e_sq gnd npn13G2 Nx=1
xq1b x_sq rf_p e_sq gnd npn13G2 Nx=1
xq1c x_sq rf_p e_sq gnd npn13G2 Nx=1
xq1d x_sq rf_p e_sq gnd npn13G2 Nx=1
xq1e x_sq rf_p e_sq gnd npn13G2 Nx=1
xq1f x_sq rf_p e_sq gnd npn13G2 Nx=1
xq1g x_sq rf_p e_sq gnd npn13G2 Nx=1
xq1h x_sq rf_p e_sq gnd npn13G2 Nx=1
xq2a x_sq rf_n e_sq gnd npn13G2 Nx=1
xq2b x_sq rf_n e_sq gnd npn13G2 Nx=1
xq2c x_sq rf_n e_sq gnd npn13G2 Nx=1
xq2d x_sq rf_n e_sq gnd npn13G2 Nx=1
xq2e x_sq rf_n e_sq gnd npn13G2 Nx=1
xq2f x_sq rf_n e_sq gnd npn13G2 Nx=1
xq2g x_sq rf_n e_sq gnd npn13G2 Nx=1
xq2h x_sq rf_n e_sq gnd npn13G2 Nx=1

* replica, a quarter of the pair at the same density, no RF
xq3a x_ref ref_b e_ref gnd npn13G2 Nx=1
xq3b x_ref ref_b e_ref gnd npn13G2 Nx=1
xq4a x_ref ref_b e_ref gnd npn13G2 Nx=1
xq4b x_ref ref_b e_ref gnd npn13G2 Nx=1

* base feed, R_B = 2 units in parallel, replica 4 R_B = 2 in series
* unit rppd 2u x 9.04u, about 1.2 kohm, so R_B is 600 ohm a side. R_B
* takes input power from the junctions but lowers the input's Q, so it is
* as high as the S11 margin over the four corners allows.
xrb1a rf_p  vbias  gnd rppd w=2e-6 l=9.04e-6
xrb1b rf_p  vbias  gnd rppd w=2e-6 l=9.04e-6
xrb2a rf_n  vbias  gnd rppd w=2e-6 l=9.04e-6
xrb2b rf_n  vbias  gnd rppd w=2e-6 l=9.04e-6
xrb3a ref_b ref_m  gnd rppd w=2e-6 l=9.04e-6
xrb3b ref_m vbias  gnd rppd w=2e-6 l=9.04e-6

* R_t = 24 ohm, 2 rsil units of 48 ohm in parallel; replica 4 R_t, 2 in series
* The pair's IF current feeds back on both junctions through R_t, so the
* pair compresses before the TIA clips, and Q5 keeps half its idle current
* at P1dB. The fundamental cancels at e_sq, so R_t costs no RF gain, only
* conversion gain through the beat's own degeneration.
xrt1 e_sq  gnd   gnd rsil w=1e-6 l=5.68e-6
xrt2 e_sq  gnd   gnd rsil w=1e-6 l=5.68e-6
xrt3 e_ref rt3_m gnd rsil w=1e-6 l=5.68e-6
xrt4 rt3_m gnd   gnd rsil w=1e-6 l=5.68e-6
.ends sqpair
