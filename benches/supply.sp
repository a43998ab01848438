* supply: current drawn from VDD by fbdac4 at codes 0 and 15, bias and VSWON generator included
* Bench elements (supplies, IREF, the data sources and the load model) are not part of the signed-off block.
.include load_model.sp
.param iref=200n

VDD vdd 0 {vdd}
VSS vss 0 0
VREF ref 0 {vout}
IREF vbp 0 {iref}
XLOADP outp ref integrator_load
XLOADN outn ref integrator_load

* Data of code 0: every DB high, every D low
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VD6 d6 0 0
VD7 d7 0 0
VD8 d8 0 0
VD9 d9 0 0
VD10 d10 0 0
VD11 d11 0 0
VD12 d12 0 0
VD13 d13 0 0
VD14 d14 0 0
VD15 d15 0 0
VDB1 db1 0 {vdd}
VDB2 db2 0 {vdd}
VDB3 db3 0 {vdd}
VDB4 db4 0 {vdd}
VDB5 db5 0 {vdd}
VDB6 db6 0 {vdd}
VDB7 db7 0 {vdd}
VDB8 db8 0 {vdd}
VDB9 db9 0 {vdd}
VDB10 db10 0 {vdd}
VDB11 db11 0 {vdd}
VDB12 db12 0 {vdd}
VDB13 db13 0 {vdd}
VDB14 db14 0 {vdd}
VDB15 db15 0 {vdd}

XDUT vdd vss vbp outp outn vswon d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 fbdac4

* Start near the bias, so that the operating point is a DC solution
.nodeset v(vbp)={vdd-1.1} v(vswon)={vdd-1.45}

.control
* Refuse the transient fall-back, so that an operating point that does not converge stops the run
optran 1 1 1 0 0 0

* Read code 0
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"

* Read code 15: every D high, every DB low
let vhigh = v(vdd)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vd$k dc = $&vhigh
  alter vdb$k dc = 0
end
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
