* sw_rds: r_ds of the switch (W 1 um, L 1 um) at 200 nA and |VDS| 1.0 V at tt, a second check of (7)
* The gate comes from a diode-connected replica at 200 nA, and gds is also taken as a difference of ids
* over |VDS| 0.99 to 1.01 V. Run from this folder with the kit's .spiceinit beside it:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b sw_rds.sp
.lib cornerMOShv.lib mos_tt
.temp 27
VDD vdd 0 3.3
IREF g 0 200n
XREF g g vdd vdd sg13_hv_pmos w=1u l=1u ng=1
VLOW dlow 0 2.31
VMID dmid 0 2.30
VHIGH dhigh 0 2.29
XLOW dlow g vdd vdd sg13_hv_pmos w=1u l=1u ng=1
XMID dmid g vdd vdd sg13_hv_pmos w=1u l=1u ng=1
XHIGH dhigh g vdd vdd sg13_hv_pmos w=1u l=1u ng=1
.control
op
let vgs = 3.3 - v(g)
let ids = @n.xmid.nsg13_hv_pmos[ids]
let gds = @n.xmid.nsg13_hv_pmos[gds]
let gds_difference = (@n.xhigh.nsg13_hv_pmos[ids] - @n.xlow.nsg13_hv_pmos[ids]) / 0.02
let rds_mohm = 1e-6 / gds
let rds_difference_mohm = 1e-6 / gds_difference
print vgs ids gds gds_difference rds_mohm rds_difference_mohm
.endc
.end
