* link_ref: coil node amplitude on the full-load reference
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib $CAPCORNER
.include $ROOT/bench/link.spice

.param vin=2.2 cload={alnor_cref}
Xlink ac 0 link vin={vin} cref={alnor_cref}
Rref ac 0 140
Cload ac 0 {cload}

* 13 whole periods after 2 us of settling
.param period={1/13.56e6}
.tran 0.1n 3u {3u-13*period} 0.1n
.options method=gear reltol=1e-6 abstol=1e-12 vntol=1e-9

.control
set num_threads=1
run
linearize v(ac) v(xlink.n1)
let w = 2*pi*13.56e6
let cs = cos(w*time)
let sn = sin(w*time)
let n = length(time) - 1
let ac_v = v(ac)[0,n-1]
let emf_v = v(xlink.n1)[0,n-1]
let c0 = cs[0,n-1]
let s0 = sn[0,n-1]
let ac_fund = 2*sqrt(mean(ac_v*c0)^2 + mean(ac_v*s0)^2)
let emf = 2*sqrt(mean(emf_v*c0)^2 + mean(emf_v*s0)^2)
echo "ac_fund = $&ac_fund"
echo "emf = $&emf"
.endc
.end
