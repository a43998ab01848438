# Static-model case of the cascoded cell with round numbers for hand calculation
kit = "ihp-sg13g2"
cell = "cascoded"
bits = 4
inl_lsb = 0.5
yield = 0.99
sigma_target_rel = 0.005
iunit_na = 200.0
vdd_v = 3.3
vout_min_v = 1.0
vout_max_v = 2.3

[body]
gamma_sqrt_v = 1.0
two_phi_f_v = 1.1

[mismatch]
a_vt_mv_um = 6.6
a_beta_pct_um = 0.56
sigma_w_nm = 3.0
sigma_l_nm = 3.0

[cs]
w_um = 6.0
l_um = 30.0
halves = 2
kprime_ua_per_v2 = 25.0
vt_v = 0.64
kds_um_per_sqrt_v = 0.06
phi_o_v = 0.5

[sw]
w_um = 1.0
l_um = 1.0
kprime_ua_per_v2 = 25.0
vt_v = 0.64
kds_um_per_sqrt_v = 0.02
phi_o_v = 0.5

[bias]
vswon_v = 1.5
vbc_v = 1.9
sigma_vswon_mv = 4.7
sigma_vbc_mv = 3.3

[cas]
w_um = 1.0
l_um = 2.0
kprime_ua_per_v2 = 25.0
vt_v = 0.64
kds_um_per_sqrt_v = 0.03
phi_o_v = 0.5

[row]
units = 15
samples = 40
margin_mv = 50.0
