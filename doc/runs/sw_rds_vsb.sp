* sw_rds_vsb: r_ds of the switch (W 1 um, L 1 um) at 200 nA, |V_SB| 0.5 V and |VDS| 1.7 V at tt, a check of (7) with the bulk bias
* As in the cell, the bulk sits at VDD and the source 0.5 V below it. The gate comes from a diode-connected
* replica at 200 nA on the same source and bulk, and gds is also taken as a difference of ids over |VDS| 1.69 to
* 1.71 V. Run from this folder with the kit's .spiceinit beside it:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b sw_rds_vsb.sp
.lib cornerMOShv.lib mos_tt
.temp 27
VDD vdd 0 3.3
VSOURCE s 0 2.8
IREF g 0 200n
XREF g g s vdd sg13_hv_pmos w=1u l=1u ng=1
VLOW dlow 0 1.11
VMID dmid 0 1.10
VHIGH dhigh 0 1.09
XLOW dlow g s vdd sg13_hv_pmos w=1u l=1u ng=1
XMID dmid g s vdd sg13_hv_pmos w=1u l=1u ng=1
XHIGH dhigh g s vdd sg13_hv_pmos w=1u l=1u ng=1
.control
op
let vgs = 2.8 - v(g)
let ids = @n.xmid.nsg13_hv_pmos[ids]
let gds = @n.xmid.nsg13_hv_pmos[gds]
let gds_difference = (@n.xhigh.nsg13_hv_pmos[ids] - @n.xlow.nsg13_hv_pmos[ids]) / 0.02
let rds_mohm = 1e-6 / gds
let rds_difference_mohm = 1e-6 / gds_difference
print vgs ids gds gds_difference rds_mohm rds_difference_mohm
.endc
.end
