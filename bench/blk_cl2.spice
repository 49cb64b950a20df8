* blk_cl2: CL2 capacitance against VDC2, and its gate current
.include $ROOT/ip/cl2.spice

* CL2 and its MIM part alone, on the same bias
.param vbias=1.2
Vc vc 0 dc {vbias} ac 1
Xcl2 vc 0 cl2
Vm vm 0 dc {vbias} ac 1
XCM vm 0 cap_cmim w=30u l=30u m=1481

.control
set num_threads=1
let f = 13.56e6

* 0.9 V: passive doubling at release
alter vc dc = 0.9
alter vm dc = 0.9
ac lin 1 13.56e6 13.56e6
let c_0v9_nf = imag(-i(vc))/(2*pi*13.56e6)*1e9
echo "c_0v9_nf = $&c_0v9_nf"

* 1.2 V: target, with the MIM part alone
alter vc dc = 1.2
alter vm dc = 1.2
ac lin 1 13.56e6 13.56e6
let c_1v2_nf = imag(-i(vc))/(2*pi*13.56e6)*1e9
let cmim_nf = imag(-i(vm))/(2*pi*13.56e6)*1e9
let cmos_1v2_nf = c_1v2_nf - cmim_nf
echo "c_1v2_nf = $&c_1v2_nf"
echo "cmim_nf = $&cmim_nf"
echo "cmos_1v2_nf = $&cmos_1v2_nf"

* 1.3 V: clamp level
alter vc dc = 1.3
alter vm dc = 1.3
ac lin 1 13.56e6 13.56e6
let c_1v3_nf = imag(-i(vc))/(2*pi*13.56e6)*1e9
echo "c_1v3_nf = $&c_1v3_nf"

* gate current at the clamp level
op
let ig_1v3_na = -i(vc)*1e9
echo "ig_1v3_na = $&ig_1v3_na"
.endc
.end
