blk_hold: SN's hold against its code, the core with the coil at VIN 2.2 V (one corner per run)
* Two cases, no leak on the nodes (no rshunt).
* First the code changes from 15 to 16 and back in nine successive periods,
* change j placed (0.5 j - 2.5) ns from that period's request (SN's
* turn-on, reqb falling), so from 2 ns before to 2 ns after it: the hold
* must take the old or the new code's length, never one in between
* (hold.change_took_*, each change's offset, hold and distance in steps from
* both codes). The change times come from two short runs before the
* measured one (see the control section).
* Then the codes 0 1 2 4 8 16 31 in four-period segments for the step, the
* code-0 hold and the bit weights.
* Every measured period prints the highest voltage of a selected hold plate
* (node pK of acmp_n, bit K high): from its request to the end of its hold
* for the code sequence, and from the turn-off decision to the end of the
* hold for the new code's plates in the code-change case.
* Cost: about 4.4 us of simulated time in three runs (0.3 + 0.98 + 3.14 us).
* Corner: the model lines below are tt; for slow_cold or fast_hot a hand run
* edits them with sed (mos_ss res_wcs cap_wcs -20 C, mos_ff res_bcs cap_bcs 85 C).
* Hand run (the sign-off tool substitutes $ROOT itself):
*   mkdir -p /tmp/run && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/run/
*   sed -e "s|\$ROOT|$PWD|g" -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e s/mos_tt/mos_ss/ -e s/res_typ/res_wcs/ \
*     -e s/cap_typ/cap_wcs/ -e "s/^.temp 27/.temp -20/" bench/blk_hold.spice > /tmp/run/blk_hold.spice
*   cd /tmp/run && PDK=ihp-sg13g2 ngspice -b blk_hold.spice

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include $ROOT/bench/link.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/acmp_p.spice
.include $ROOT/ip/sw_p.spice
.include $ROOT/ip/acmp_n.spice
.include $ROOT/ip/sw_n.spice
.include $ROOT/ip/vmax_sel.spice
.include $ROOT/ip/vmin_sel.spice
.include $ROOT/ip/bias.spice

.param T={1/13.56e6} tseg={4*T} t0=0.3u vlog=1.2 tr=0.1n
* the nine code changes, placed by the control section after its first run
.param tc1={t0+1*T} tc2={t0+2*T} tc3={t0+3*T} tc4={t0+4*T} tc5={t0+5*T}
.param tc6={t0+6*T} tc7={t0+7*T} tc8={t0+8*T} tc9={t0+9*T}
* start of the code sequence, at the carrier phase of t0
.param t1={t0+10*T}

* coil, tank and rails
Xlink ac vdc2 link vin=2.2 cref={alnor_cref}
XCrx ac vdc2 cap_cmim w=30u l=30u m=377
XCl1 vdc1 vdc2 cap_cmim w=30u l=30u m=1481
XCl2 vdc2 0 cap_cmim w=30u l=30u m=1481
RL1 vdc1 0 1.5k
RL2 vdc2 0 480
Vs1 s1 0 3.0
Rs1 s1 vdc1 5
Vs2 s2 0 1.2
Rs2 s2 vdc2 5

* device under test
Xcore ac vdc1 vdc2 0 vmax vmin en_p h4 h3 h2 h1 h0 fp_n ib_ap ib_an core
Xvmx ac vdc1 vmax vmax_sel
Xvmn ac 0 vmin vmin_sel
Ven en_p 0 {vlog}
Vfp fp_n 0 3.0

* bias block, spare outputs into diodes
Vb1 vb1 0 3.0
Xbias vb1 0 ib_ap ib_an r1 r2 ck bias
XLB1 r1 r1 0 0 sg13_hv_nmos w=2u l=2u
XLB2 r2 r2 0 0 sg13_hv_nmos w=2u l=2u
XLB3 ck ck 0 0 sg13_hv_nmos w=2u l=2u

* code 15 up to the first change, then 16 and 15 in turn at tc1 .. tc9
* (16 after tc9), code 0 from t1, then 1 2 4 8 16 31 one segment each
Vh0 h0 0 pwl(0 {vlog}
+ {tc1} {vlog} {tc1+tr} 0
+ {tc2} 0 {tc2+tr} {vlog}
+ {tc3} {vlog} {tc3+tr} 0
+ {tc4} 0 {tc4+tr} {vlog}
+ {tc5} {vlog} {tc5+tr} 0
+ {tc6} 0 {tc6+tr} {vlog}
+ {tc7} {vlog} {tc7+tr} 0
+ {tc8} 0 {tc8+tr} {vlog}
+ {tc9} {vlog} {tc9+tr} 0
+ {t1+1*tseg} 0 {t1+1*tseg+1n} {vlog} {t1+2*tseg} {vlog} {t1+2*tseg+1n} 0 {t1+6*tseg} 0 {t1+6*tseg+1n} {vlog})
Vh1 h1 0 pwl(0 {vlog}
+ {tc1} {vlog} {tc1+tr} 0
+ {tc2} 0 {tc2+tr} {vlog}
+ {tc3} {vlog} {tc3+tr} 0
+ {tc4} 0 {tc4+tr} {vlog}
+ {tc5} {vlog} {tc5+tr} 0
+ {tc6} 0 {tc6+tr} {vlog}
+ {tc7} {vlog} {tc7+tr} 0
+ {tc8} 0 {tc8+tr} {vlog}
+ {tc9} {vlog} {tc9+tr} 0
+ {t1+2*tseg} 0 {t1+2*tseg+1n} {vlog} {t1+3*tseg} {vlog} {t1+3*tseg+1n} 0 {t1+6*tseg} 0 {t1+6*tseg+1n} {vlog})
Vh2 h2 0 pwl(0 {vlog}
+ {tc1} {vlog} {tc1+tr} 0
+ {tc2} 0 {tc2+tr} {vlog}
+ {tc3} {vlog} {tc3+tr} 0
+ {tc4} 0 {tc4+tr} {vlog}
+ {tc5} {vlog} {tc5+tr} 0
+ {tc6} 0 {tc6+tr} {vlog}
+ {tc7} {vlog} {tc7+tr} 0
+ {tc8} 0 {tc8+tr} {vlog}
+ {tc9} {vlog} {tc9+tr} 0
+ {t1+3*tseg} 0 {t1+3*tseg+1n} {vlog} {t1+4*tseg} {vlog} {t1+4*tseg+1n} 0 {t1+6*tseg} 0 {t1+6*tseg+1n} {vlog})
Vh3 h3 0 pwl(0 {vlog}
+ {tc1} {vlog} {tc1+tr} 0
+ {tc2} 0 {tc2+tr} {vlog}
+ {tc3} {vlog} {tc3+tr} 0
+ {tc4} 0 {tc4+tr} {vlog}
+ {tc5} {vlog} {tc5+tr} 0
+ {tc6} 0 {tc6+tr} {vlog}
+ {tc7} {vlog} {tc7+tr} 0
+ {tc8} 0 {tc8+tr} {vlog}
+ {tc9} {vlog} {tc9+tr} 0
+ {t1+4*tseg} 0 {t1+4*tseg+1n} {vlog} {t1+5*tseg} {vlog} {t1+5*tseg+1n} 0 {t1+6*tseg} 0 {t1+6*tseg+1n} {vlog})
Vh4 h4 0 pwl(0 0
+ {tc1} 0 {tc1+tr} {vlog}
+ {tc2} {vlog} {tc2+tr} 0
+ {tc3} 0 {tc3+tr} {vlog}
+ {tc4} {vlog} {tc4+tr} 0
+ {tc5} 0 {tc5+tr} {vlog}
+ {tc6} {vlog} {tc6+tr} 0
+ {tc7} 0 {tc7+tr} {vlog}
+ {tc8} {vlog} {tc8+tr} 0
+ {tc9} 0 {tc9+tr} {vlog}
+ {t1} {vlog} {t1+1n} 0
+ {t1+5*tseg} 0 {t1+5*tseg+1n} {vlog})

.ic v(vdc1)=3.0 v(vdc2)=1.2 v(ac)=1.2 v(vmax)=3.0 v(vmin)=0
.options method=gear reltol=1e-4
.tran 0.05n {t1+7*tseg+T/2}
.save v(ac) v(xcore.xan.reqb) v(xcore.xsn.g) v(xcore.xsn.sns) v(xcore.in_n) v(vdc1)
+ v(xcore.xan.p0) v(xcore.xan.p1) v(xcore.xan.p2) v(xcore.xan.p3) v(xcore.xan.p4)

.control
set num_threads=1

* The change times come from two short runs. The first, to t0 at code 15,
* finds the last request before t0. The second places the nine changes
* 0.55 periods after each request (between a hold and the next request,
* where a change cannot touch a hold) and gives each period's request in
* the alternating code; the holds take the new code there, so that as long
* as they do so in the third run as well, its requests fall at the same
* times. The third run places change j at request j plus (0.5 j - 2.5) ns
* (the middle of its 0.1 ns edge).
tran 0.05n 0.3u
let tp = 1/13.56e6
let tq = 0.3e-6 - tp
let treq0 = 0
meas tran treq0 when v(xcore.xan.reqb)=1.5 fall=1 td=$&tq
let j = 1
while j < 10
  let tcj = treq0 + (j - 0.45)*tp - 0.05e-9
  alterparam tc$&j = $&tcj
  let j = j + 1
end
reset
let tstop2 = 0.3e-6 + 9.3*tp
tran 0.05n $&tstop2
set pre = $curplot
let tp = 1/13.56e6
let treq0 = 0
let tq = 0.3e-6 - tp
meas tran treq0 when v(xcore.xan.reqb)=1.5 fall=1 td=$&tq
let j = 1
while j < 10
  let tq = treq0 + (j - 0.3)*tp
  meas tran rq$&j when v(xcore.xan.reqb)=1.5 fall=1 td=$&tq
  let tcj = rq$&j + (0.5*j - 2.5)*1e-9 - 0.05e-9
  alterparam tc$&j = $&tcj
  let j = j + 1
end
reset
run

let tseg = 4/13.56e6
let tp = 1/13.56e6
let t0 = 0.3e-6
let t1 = t0 + 10*tp
let vh = 1.5
let treq0 = 0
let tq = t0 - tp
meas tran treq0 when v(xcore.xan.reqb)=vh fall=1 td=$&tq
let codes = vector(7)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
let hold = vector(7)
let pmax = vector(7)
let isn = v(xcore.xsn.sns)/0.01
* the last turn-off decision of each segment, then SN's gate falling to
* half; the hold from SN's current zero is printed beside it
let k = 0
while k < 7
  let ts = t1 + (k + 1)*tseg - 1.5*tp
  let tdec = 0
  let tgate = 0
  let tzero = 0
  meas tran tdec when v(xcore.xan.reqb)=vh rise=1 td=$&ts
  meas tran tgate when v(xcore.xsn.g)=vh fall=1 td=$&tdec
  let tz0 = tdec - 6e-9
  meas tran tzero when isn=0 rise=1 td=$&tz0
  let hold[k] = (tgate - tdec)*1e9
  let c = codes[k]
  let hk = hold[k]
  let zk = (tgate - tzero)*1e9
  let dz = (tdec - tzero)*1e9
  echo "hold.code$&c = $&hk"
  echo "hold.from_zero_code$&c = $&zk"
  echo "hold.decision_after_zero_code$&c = $&dz"
* highest selected plate from this period's request to the end of its hold
  let tq = tdec - 0.5*tp
  let treq = 0
  meas tran treq when v(xcore.xan.reqb)=vh fall=1 td=$&tq
  let pm = 0
  let b = 0
  while b < 5
    let bit = floor(c/2^b) - 2*floor(c/2^(b+1))
    if bit > 0.5
      let pb = 0
      meas tran pb max v(xcore.xan.p$&b) from=$&treq to=$&tgate
      if pb > pm
        let pm = pb
      end
    end
    let b = b + 1
  end
  let pmax[k] = pm
  echo "hold.selected_plate_max_v_code$&c = $&pm"
  let k = k + 1
end

* least-squares step over the seven codes
let n = 7
let sx = mean(codes)*n
let sy = mean(hold)*n
let sxx = mean(codes*codes)*n
let sxy = mean(codes*hold)*n
let step = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset = (sy - step*sx)/n
echo "hold.step_ns = $&step"
echo "hold.offset_ns = $&offset"

* bit weights in steps; where the bits add (code 31 checks that) the worst
* change between neighbouring codes over all 32 codes is at a carry
let w0 = (hold[1] - hold[0])/step
let w1 = (hold[2] - hold[0])/step
let w2 = (hold[3] - hold[0])/step
let w3 = (hold[4] - hold[0])/step
let w4 = (hold[5] - hold[0])/step
let d1 = w1 - w0 - 1
let d2 = w2 - w1 - w0 - 1
let d3 = w3 - w2 - w1 - w0 - 1
let d4 = w4 - w3 - w2 - w1 - w0 - 1
let dev = vector(5)
let dev[0] = abs(w0 - 1)
let dev[1] = abs(d1)
let dev[2] = abs(d2)
let dev[3] = abs(d3)
let dev[4] = abs(d4)
let worst = vecmax(dev)
let additivity = (hold[6] - hold[0])/step - (w0 + w1 + w2 + w3 + w4)
let fiterr = vecmax(abs(hold - offset - step*codes))/step
echo "hold.weight_bit0 = $&w0"
echo "hold.weight_bit1 = $&w1"
echo "hold.weight_bit2 = $&w2"
echo "hold.weight_bit3 = $&w3"
echo "hold.weight_bit4 = $&w4"
echo "hold.worst_step_deviation_steps = $&worst"
echo "hold.code31_minus_weights_steps = $&additivity"
echo "hold.worst_fit_error_steps = $&fiterr"
let pall = vecmax(pmax)
echo "hold.selected_plate_max_v = $&pall"
let ac_min = 0
meas tran ac_min min v(ac) from=$&t0
echo "hold.ac_min_v = $&ac_min"

* the code change: period 0 (request treq0, before the first change) holds
* code 15, the code-16 segment above gives code 16's hold; period j's
* change goes from 15 to 16 for odd j and back for even j
let tdec = 0
let tgate = 0
meas tran tdec when v(xcore.xan.reqb)=vh rise=1 td=$&treq0
meas tran tgate when v(xcore.xsn.g)=vh fall=1 td=$&tdec
let h15 = (tgate - tdec)*1e9
let h16 = hold[5]
echo "hold.change_ref_code15 = $&h15"
echo "hold.change_ref_code16 = $&h16"
let took_new = 0
let took_old = 0
let took_neither = 0
let cpmax = 0
let j = 1
while j < 10
  let tcj = {$pre}.rq$&j + (0.5*j - 2.5)*1e-9 - 0.05e-9
  let tq = {$pre}.rq$&j - 8e-9
  let treq = 0
  let tdec = 0
  let tgate = 0
  meas tran treq when v(xcore.xan.reqb)=vh fall=1 td=$&tq
  meas tran tdec when v(xcore.xan.reqb)=vh rise=1 td=$&treq
  meas tran tgate when v(xcore.xsn.g)=vh fall=1 td=$&tdec
  let off = (tcj + 0.05e-9 - treq)*1e9
  let hj = (tgate - tdec)*1e9
  let rq = (tdec - treq)*1e9
  if j - 2*floor(j/2) > 0.5
    let hnew = h16
    let hold_ = h15
    let cnew = 16
  else
    let hnew = h15
    let hold_ = h16
    let cnew = 15
  end
  let dnew = (hj - hnew)/step
  let dold = (hj - hold_)/step
  echo "hold.change_offset_ns$&j = $&off"
  echo "hold.change_to_code$&j = $&cnew"
  echo "hold.change_request_to_decision_ns$&j = $&rq"
  echo "hold.change_hold_ns$&j = $&hj"
  echo "hold.change_from_new_steps$&j = $&dnew"
  echo "hold.change_from_old_steps$&j = $&dold"
  if abs(dnew) < 0.3
    let took_new = took_new + 1
  else
    if abs(dold) < 0.3
      let took_old = took_old + 1
    else
      let took_neither = took_neither + 1
    end
  end
* the new code's plates from the decision to the end of the hold
  let pm = 0
  let b = 0
  while b < 5
    let bit = floor(cnew/2^b) - 2*floor(cnew/2^(b+1))
    if bit > 0.5
      let pb = 0
      meas tran pb max v(xcore.xan.p$&b) from=$&tdec to=$&tgate
      if pb > pm
        let pm = pb
      end
    end
    let b = b + 1
  end
  echo "hold.change_selected_plate_max_v$&j = $&pm"
  if pm > cpmax
    let cpmax = pm
  end
  let j = j + 1
end
echo "hold.change_took_new = $&took_new"
echo "hold.change_took_old = $&took_old"
echo "hold.change_took_neither = $&took_neither"
echo "hold.change_selected_plate_max_v = $&cpmax"

* SN's turn-ons per carrier period: every turn-on counted from the first
* fall of AC through VDC2 after t1 to the first one after 27 periods
let t2 = t1 + 27*tp
let ta = 0
let tb = 0
meas tran ta when v(ac)=1.2 fall=1 td=$&t1
meas tran tb when v(ac)=1.2 fall=1 td=$&t2
let periods = 0
let tl = ta - 1e-9
while periods < 60
  let tf = 0
  meas tran tf when v(ac)=1.2 fall=1 td=$&tl
  if tf = 0
    break
  end
  if tf > tb - 1e-9
    break
  end
  let periods = periods + 1
  let tl = tf + 20e-9
end
let turn_ons = 0
let tl = ta
while turn_ons < 60
  let ton = 0
  meas tran ton when v(xcore.in_n)=vh rise=1 td=$&tl
  if ton = 0
    break
  end
  if ton > tb
    break
  end
  let turn_ons = turn_ons + 1
  let tl = ton + 1e-9
end
let per_period = turn_ons/periods
echo "hold.periods_counted = $&periods"
echo "hold.sn_turn_ons_per_period = $&per_period"
.endc
.end
