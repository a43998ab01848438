* unit_gm: gm/I of one half-unit source at tt, drain 1.0 V below VDD
* Run from this folder with the kit's .spiceinit beside it:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b unit_gm.sp
.lib cornerMOShv.lib mos_tt
.param vdd=3.3

VDD vdd 0 {vdd}
IREF vbp 0 100n
XM vbp vbp vdd vdd sg13_hv_pmos w=3u l=30u ng=1
XU x vbp vdd vdd sg13_hv_pmos w=3u l=30u ng=1
VX x 0 {vdd-1.0}

.control
dc IREF 99n 101n 1n

* Small-signal gm over the drain current, from the two outer points
let gm_over_id = (i(vx)[2] - i(vx)[0]) / (v(vbp)[0] - v(vbp)[2]) / i(vx)[1]
print gm_over_id
.endc
.end
