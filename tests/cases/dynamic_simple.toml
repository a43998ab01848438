# Dynamic-model case with round numbers for hand calculation
corner = "tt"
iunit_na = 200.0
units = 15
c_dac_out_ff = 100.0
c_x_ff = 5.0
gm_sw_us = 5.0

[load]
unity_gain_hz = 20e6
c_int_pf = 2.0
c_par_pf = 0.4
