* load_model: input of the Miller integrator that each DAC output drives
* A bench element, not part of any signed-off block. Every deck includes this one file.
* For f well below f_u the integrator input looks like R_vg in parallel with C_vg, with
*   R_vg = 1/(2 pi f_u C_int) = 3.98 kOhm and C_vg = C_int + C_par = 2.5 pF
* for f_u = 20 MHz, C_int = 2 pF and C_par = 0.5 pF. REF is the DC source at {vout}.
* The settled quantity is the current in R_vg, positive from IN to REF.
.subckt integrator_load IN REF
R_VG IN REF 3.98k
C_VG IN REF 2.5p
.ends integrator_load
