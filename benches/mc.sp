* mc: unit currents of fbdac4_array, each drain held 1.0 V below VDD
* Bench elements (ideal sources) are not part of the signed-off cell.
.param iref=200n vdrop=1.0

VDD vdd 0 {vdd}
VSS vss 0 0
IREF vbp 0 {iref}
VX1 x1 0 {vdd-vdrop}
VX2 x2 0 {vdd-vdrop}
VX3 x3 0 {vdd-vdrop}
VX4 x4 0 {vdd-vdrop}
VX5 x5 0 {vdd-vdrop}
VX6 x6 0 {vdd-vdrop}
VX7 x7 0 {vdd-vdrop}
VX8 x8 0 {vdd-vdrop}
VX9 x9 0 {vdd-vdrop}
VX10 x10 0 {vdd-vdrop}
VX11 x11 0 {vdd-vdrop}
VX12 x12 0 {vdd-vdrop}
VX13 x13 0 {vdd-vdrop}
VX14 x14 0 {vdd-vdrop}
VX15 x15 0 {vdd-vdrop}
XDUT vdd vss vbp x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 fbdac4_array

.control
op

* Collect the unit currents, source into the held drain
let ik = vector(15)
let ik[0] = i(vx1)
let ik[1] = i(vx2)
let ik[2] = i(vx3)
let ik[3] = i(vx4)
let ik[4] = i(vx5)
let ik[5] = i(vx6)
let ik[6] = i(vx7)
let ik[7] = i(vx8)
let ik[8] = i(vx9)
let ik[9] = i(vx10)
let ik[10] = i(vx11)
let ik[11] = i(vx12)
let ik[12] = i(vx13)
let ik[13] = i(vx14)
let ik[14] = i(vx15)

* Unit 8 against the mean of the other 14, and the worst unit error
let ibar = mean(ik)
let others = (15 * ibar - ik[7]) / 14
let iunit_rel = ik[7] / others
let dnl_lsb = vecmax(abs(ik / ibar - 1))
let iunit_na = ibar * 1e9
echo "iunit_rel = $&iunit_rel"
echo "dnl_lsb = $&dnl_lsb"
echo "iunit_na = $&iunit_na"
.endc
.end
