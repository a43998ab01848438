* vbp_pole: pole of the gate bus VBP of fbdac4_array at tt
* Run from this folder with the kit's .spiceinit beside it:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b vbp_pole.sp
.lib cornerMOShv.lib mos_tt
.include ../../cells/fbdac4_array.spice
.param vdd=3.3

VDD vdd 0 {vdd}
IREF vbp 0 dc 200n ac 1
VX1 x1 0 {vdd-1.0}
VX2 x2 0 {vdd-1.0}
VX3 x3 0 {vdd-1.0}
VX4 x4 0 {vdd-1.0}
VX5 x5 0 {vdd-1.0}
VX6 x6 0 {vdd-1.0}
VX7 x7 0 {vdd-1.0}
VX8 x8 0 {vdd-1.0}
VX9 x9 0 {vdd-1.0}
VX10 x10 0 {vdd-1.0}
VX11 x11 0 {vdd-1.0}
VX12 x12 0 {vdd-1.0}
VX13 x13 0 {vdd-1.0}
VX14 x14 0 {vdd-1.0}
VX15 x15 0 {vdd-1.0}

XDUT vdd 0 vbp x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 fbdac4_array

.control
op
print v(vbp)

* Impedance of the bus: 1/gm of the master against the gate capacitance
ac dec 20 100 100meg
let zmag = abs(v(vbp))
let z0 = zmag[0]
meas ac f3db when zmag = 'z0/sqrt(2)' fall=1
print z0
let tau = 1/(2*3.14159265*f3db)
print tau
let cbus = tau/z0
print cbus
.endc
.end
