* psp_vth: PSP's own threshold of the square-law device (W 10 um, L 10 um) and the CS half at tt
* Run from this folder with the kit's .spiceinit beside it:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b psp_vth.sp
.lib cornerMOShv.lib mos_tt
VDD vdd 0 3.3
VG g 0 2.3
VD d 0 2.3
XA d g vdd vdd sg13_hv_pmos w=10u l=10u ng=1
IREF vbp 0 100n
XB vbp vbp vdd vdd sg13_hv_pmos w=3u l=30u ng=1
.control
op
let vth_square = @n.xa.nsg13_hv_pmos[vth]
let vth_half = @n.xb.nsg13_hv_pmos[vth]
let vgs_half = 3.3 - v(vbp)
print vth_square vth_half vgs_half
.endc
.end
