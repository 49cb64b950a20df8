ALNOR clkrec block bench: delay and clean edges, full swing and shunt swing
* VDC1 = 3.0 V, VDC2 = 1.2 V from bench supplies; ib from the bias block (own
* supply). clk is loaded by a small VDC2 inverter like a controller input.
* Two copies of clkrec run side by side:
*  X1: ac = 1.5 + 1.8 sin (-0.3 .. 3.3 V) at 13.56 MHz through 50 ohm
*  X2: ac = VDC2 + a small sine, the tank shorted by the ovp shunt in P4:
*      amplitude stepped 10 mV (0.5 us), 20 mV, 40 mV, 100 mV (1 us each),
*      13.56 MHz, through 50 ohm
* Prints: tdr_ns / tdf_ns (X1: ac crossing vdc2 to clk at VDC2/2),
*         nedge_full = clk rising edges of X1 in 1 us (13 or 14 is clean),
*         n10 n20 n40 n100 = X2's rising edges in the windows 0.1-0.5,
*         0.6-1.5, 1.6-2.5, 2.6-3.5 us (clean: 5, 12, 12, 12; more = chatter,
*         fewer = missed periods),
*         i_ua = X1's current from VDC2 and VDC1 plus ib (mean over 1 us).
.param f0=13.56e6
Vd1 vd1 0 3.0
Vd2 vd2 0 1.2
Vd1b vd1b 0 3.0
Vd2m vd2 vd2x 0
Xbias vd1b 0 b1 b2 b3 ib1 ib2 bias
XLB1 b1 b1 0 0 sg13_hv_nmos w=4u l=2u
XLB2 b2 b2 0 0 sg13_hv_nmos w=4u l=2u
XLB3 b3 b3 0 0 sg13_hv_nmos w=4u l=2u
Vib ib1 ib1d 0
* full swing
Vac acs 0 dc 1.5 sin(1.5 1.8 {f0})
Rac acs ac1 50
X1 ac1 vd2x vd1 0 ib1d clk1 clkrec
XL1P l1 clk1 vd2 vd2 sg13_hv_pmos w=1u l=0.4u
XL1N l1 clk1 0 0 sg13_hv_nmos w=0.5u l=0.45u
* small swing around VDC2 (amplitude ramps by segments)
Bam am 0 v = (time < 0.5u ? 0.01 : (time < 1.5u ? 0.02 : (time < 2.5u ? 0.04 : 0.1)))
Bsm acs2 0 v = 1.2 + v(am)*sin(2*3.141592653589793*13.56e6*time)
Rac2 acs2 ac2 50
X2 ac2 vd2 vd1 0 ib2 clk2 clkrec
XL2P l2 clk2 vd2 vd2 sg13_hv_pmos w=1u l=0.4u
XL2N l2 clk2 0 0 sg13_hv_nmos w=0.5u l=0.45u
.tran 0.2n 3.5u
.options method=gear reltol=1e-4
.control
set num_threads=1
run
meas tran t_ar when v(ac1)=1.2 rise=10
meas tran t_cr when v(clk1)=0.6 rise=10
meas tran t_af when v(ac1)=1.2 fall=10
meas tran t_cf when v(clk1)=0.6 fall=10
let tdr = (t_cr - t_ar)*1e9
let tdf = (t_cf - t_af)*1e9
if tdf < 0
  let tdf = tdf + 1e9/13.56e6
end
* count rising edges in windows: edge marker from the sign of clk - 0.6
let c1 = v(clk1) gt 0.6
let c2 = v(clk2) gt 0.6
let n = length(time)
let k = 1
let nf = 0
let n10 = 0
let n20 = 0
let n40 = 0
let n100 = 0
while k < n
  if c1[k] > c1[k-1]
    if time[k] > 2u
      if time[k] <= 3u
        let nf = nf + 1
      end
    end
  end
  if c2[k] > c2[k-1]
    if time[k] > 0.1u
      if time[k] <= 0.5u
        let n10 = n10 + 1
      end
    end
    if time[k] > 0.6u
      if time[k] <= 1.5u
        let n20 = n20 + 1
      end
    end
    if time[k] > 1.6u
      if time[k] <= 2.5u
        let n40 = n40 + 1
      end
    end
    if time[k] > 2.6u
      if time[k] <= 3.5u
        let n100 = n100 + 1
      end
    end
  end
  let k = k + 1
end
meas tran i2 avg i(vd2m) from=2u to=3u
meas tran ibx avg i(vib) from=2u to=3u
let itot = (ibx + i2)*1e6
echo "tdr_ns = $&tdr"
echo "tdf_ns = $&tdf"
echo "nedge_full = $&nf"
echo "n10 = $&n10"
echo "n20 = $&n20"
echo "n40 = $&n40"
echo "n100 = $&n100"
echo "i_ua = $&itot"
.endc
.end
