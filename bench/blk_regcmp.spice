ALNOR regcmp block bench: thresholds, delay at 10 mV overdrive, current
* Rails as in operation: VDC1 = 3.0 V, VDC2 = 1.2 V (bench supplies); vref
* from {vref} through 1 kohm; ib from the bias block (its own supply, so the
* comparator's current is read alone); out loaded by a small VDC2 inverter
* like a controller input. vfb is driven through 1 kohm:
*   0 .. 30 us   slow rise 0.585 -> 0.615 V (rising threshold)
*   30 .. 60 us  slow fall back              (falling threshold)
*   61 us        vfb at the falling design threshold - 10 mV
*   63 us        step (1 ns) to the rising design threshold + 10 mV
*   63.2 us      step (1 ns) back to the falling design threshold - 10 mV
* Design thresholds at vfb (ip/regcmp.spice): vref + k*(VDC2 - vref) and
* vref*(1-k), k = 1/133.
* Prints: vth_rise, vth_fall (V at vfb), hyst_mv, offset_mv (centre minus the
* design centre), tdr_ns / tdf_ns (vfb step to out at VDC2/2), i_ua (from
* VDC1 and VDC2 plus ib, mean over both output states).
Vd1 vd1 0 3.0
Vd2 vd2 0 1.2
Vd1b vd1b 0 3.0
Vr vrs 0 {vref}
Rr vrs vrefn 1k
Xbias vd1b 0 b1 b2 ibr b4 b5 bias
XLB1 b1 b1 0 0 sg13_hv_nmos w=4u l=2u
XLB2 b2 b2 0 0 sg13_hv_nmos w=4u l=2u
XLB4 b4 b4 0 0 sg13_hv_nmos w=4u l=2u
XLB5 b5 b5 0 0 sg13_hv_nmos w=4u l=2u
Vib ibr ibd 0
* design thresholds +- 10 mV, built from {vref}
.param kh=0.0075188
.param vlo={vref*(1-kh)-0.010} vhi={vref+kh*(1.2-vref)+0.010}
.param vra={vref-0.015} vrb={vref+0.015}
Vf vfs 0 pwl(0 {vra} 30u {vrb} 60u {vra} 61u {vlo} 63u {vlo} 63.001u {vhi} 63.2u {vhi} 63.201u {vlo} 64u {vlo})
Rf vfs vfb 1k
Xdut vfb vrefn vd1 vd2 0 ibd out regcmp
XLP outl out vd2 vd2 sg13_hv_pmos w=1u l=0.4u
XLN outl out 0 0 sg13_hv_nmos w=0.5u l=0.45u
* design centre for the offset figure
Vdc dcen 0 {vref+kh*0.6-kh*vref}
Vt1 tmark 0 pwl(0 0 63.001u 0 63.0015u 1 63.201u 1 63.2015u 0)
.tran 5n 64u
.options method=gear reltol=1e-4
.control
set num_threads=1
run
let vh = v(vd2)/2
meas tran vth_rise find v(vfb) when v(out)=0.6 rise=1 td=1u
meas tran vth_fall find v(vfb) when v(out)=0.6 fall=1 td=30u
meas tran t_rs when v(tmark)=0.5 rise=1
meas tran t_ro when v(out)=0.6 rise=1 td=62u
meas tran t_fs when v(tmark)=0.5 fall=1
meas tran t_fo when v(out)=0.6 fall=1 td=63.1u
meas tran i1a avg i(vd1) from=20u to=25u
meas tran i2a avg i(vd2) from=20u to=25u
meas tran iba avg i(vib) from=20u to=25u
meas tran i1b avg i(vd1) from=45u to=50u
meas tran i2b avg i(vd2) from=45u to=50u
meas tran ibb avg i(vib) from=45u to=50u
meas tran vcen avg v(dcen) from=0 to=1u
let hyst = (vth_rise - vth_fall)*1000
let offs = ((vth_rise + vth_fall)/2 - vcen)*1000
let tdr = (t_ro - t_rs)*1e9
let tdf = (t_fo - t_fs)*1e9
let itot = -(i1a + i2a + i1b + i2b)/2*1e6 + (iba + ibb)/2*1e6
echo "vth_rise = $&vth_rise"
echo "vth_fall = $&vth_fall"
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offs"
echo "tdr_ns = $&tdr"
echo "tdf_ns = $&tdf"
echo "i_ua = $&itot"
.endc
.end
