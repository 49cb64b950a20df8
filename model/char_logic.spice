model char_logic: trips and delays of the clock recovery, the two regulation windows, the start-up detector and the tank shunt
.include @HEADER@
.include @NETLIST@

* bias and reference
Vb vb 0 3.0
Xbias vb 0 ib_ap ib_an ib_r1 ib_r2 ib_ck bias
XLap ib_ap ib_ap 0 0 sg13_hv_nmos w=2u l=2u
XLan ib_an ib_an 0 0 sg13_hv_nmos w=2u l=2u
Vref0 vr0 0 {vref}
Rref vr0 vref 1k
Vr1 r1 0 3.0
Vr2 r2 0 1.2

* clock recovery: AC through VDC2 at 1 mV/ns up and down, then at the
* receiver's 0.24 V/ns from 1 us
Vca ca 0 pwl(0 1.1 200n 1.3 400n 1.1 1000n -0.2 1011.7n 2.6 1060n 2.6 1071.7n -0.2 1200n -0.2)
Xck ca r2 r1 0 ib_ck clk clkrec
XLck1 lck clk r2 r2 sg13_hv_pmos w=1u l=0.4u
XLck2 lck clk 0 0 sg13_hv_nmos w=0.5u l=0.45u

* VDC1's window: 0.1 mV/ns over its trips, then 3 mV/ns from 3 us
Vw1 w1 0 pwl(0 2.98 1400n 3.12 2800n 2.98 3000n 3.0 3040n 3.12 3300n 3.12 3340n 3.0 3600n 3.0)
Xd1 w1 r2 vref f1 x1 0 div1
Xc1 f1 x1 w1 r2 0 ib_r1 vfb1 regcmp feedback_length=1692u

* VDC2's window, its comparator on the ramped rail as on the chip
Vw2 w2 0 pwl(0 1.18 1400n 1.225 2800n 1.18 3000n 1.18 3013.3n 1.22 3300n 1.22 3313.3n 1.18 3600n 1.18)
Xd2 w2 f2 0 div2
Xc2 f2 vref r1 w2 0 ib_r2 vfb2 regcmp

* start-up detector: VDC1 1.4 -> 2.3 -> 1.4 V at 0.15 V/us with VDC2 at
* 1.2 V, and VDC2 0.55 -> 0.85 -> 0.55 V at 0.05 V/us with VDC1 at 3.0 V
* (model/modelmeas.py takes the filter's lag out at these rates)
Vs1 s1 0 pwl(0 1.4 6u 2.3 12u 1.4)
Xs1 s1 r2 0 vref 0 fpn1 rstn1 startup
Vs2 s2 0 pwl(0 0.55 6u 0.85 12u 0.55)
Xs2 r1 s2 0 vref 0 fpn2 rstn2 startup

* and its filter: VDC1 steps from 1.5 to 3.0 V at 1 us
Vs3 s3 0 pwl(0 1.5 1u 1.5 1.0001u 3.0)
Xs3 s3 r2 0 vref 0 fpn3 rstn3 startup

* tank shunt: the AC clamp over VDC1 3.1 -> 3.4 -> 3.1 V at 0.05 V/us, and
* S_OVP from 1 to 2 us
Vo1 o1 0 pwl(0 3.1 6u 3.4 12u 3.1)
Xo1 r2 o1 r2 0 0 vref 0 o1 ovp
Vso so 0 pwl(0 0 1u 0 1.0002u 1.2 2u 1.2 2.0002u 0)
Xo2 r2 r1 r2 0 0 vref so r1 ovp

.options method=gear rshunt=1e10
.tran 0.1n 12u 0 20n

.control
set num_threads=1
run
let vh1 = 1.5
let vh2 = 0.6

* clock recovery
meas tran ck_up_v find v(ca) when v(clk)=vh2 rise=1 from=0 to=200n
meas tran ck_down_v find v(ca) when v(clk)=vh2 fall=1 from=200n to=400n
meas tran t_a when v(ca)=$&ck_up_v rise=1 from=1000n
meas tran t_b when v(clk)=vh2 rise=1 from=1000n
meas tran t_c when v(ca)=$&ck_down_v fall=1 from=1040n
meas tran t_d when v(clk)=vh2 fall=1 from=1040n
let clk_rise_v = ck_up_v - 1.2
let clk_fall_v = ck_down_v - 1.2
let clk_rise_delay = t_b - t_a
let clk_fall_delay = t_d - t_c
echo "clk_rise_v = $&clk_rise_v"
echo "clk_fall_v = $&clk_fall_v"
echo "clk_rise_delay_s = $&clk_rise_delay"
echo "clk_fall_delay_s = $&clk_fall_delay"

* VDC1's window on VDC1 - VDC2, VDC2's on VDC2
meas tran w1_up find v(w1) when v(vfb1)=vh2 rise=1 from=0 to=1400n
meas tran w1_down find v(w1) when v(vfb1)=vh2 fall=1 from=1400n to=2800n
meas tran w2_up find v(w2) when v(vfb2)=vh2 rise=1 from=0 to=1400n
meas tran w2_down find v(w2) when v(vfb2)=vh2 fall=1 from=1400n to=2800n
meas tran t_1a when v(w1)=$&w1_up rise=1 from=3000n
meas tran t_1b when v(vfb1)=vh2 rise=1 from=3000n
meas tran t_1c when v(w1)=$&w1_down fall=1 from=3300n
meas tran t_1d when v(vfb1)=vh2 fall=1 from=3300n
meas tran t_2a when v(w2)=$&w2_up rise=1 from=3000n
meas tran t_2b when v(vfb2)=vh2 rise=1 from=3000n
meas tran t_2c when v(w2)=$&w2_down fall=1 from=3300n
meas tran t_2d when v(vfb2)=vh2 fall=1 from=3300n
let win1_rise_v = w1_up - 1.2
let win1_fall_v = w1_down - 1.2
let win1_rise_delay = t_1b - t_1a
let win1_fall_delay = t_1d - t_1c
let win2_rise_delay = t_2b - t_2a
let win2_fall_delay = t_2d - t_2c
echo "win1_rise_v = $&win1_rise_v"
echo "win1_fall_v = $&win1_fall_v"
echo "win2_rise_v = $&w2_up"
echo "win2_fall_v = $&w2_down"
echo "win1_rise_delay_s = $&win1_rise_delay"
echo "win1_fall_delay_s = $&win1_fall_delay"
echo "win2_rise_delay_s = $&win2_rise_delay"
echo "win2_fall_delay_s = $&win2_fall_delay"

* start-up detector, at RSTN through VDC2 / 2
meas tran su1_up find v(s1) when v(rstn1)=vh2 rise=1 from=0 to=6u
meas tran su1_down find v(s1) when v(rstn1)=vh2 fall=1 from=6u to=12u
let dr2 = v(rstn2) - v(s2)/2
meas tran su2_up find v(s2) when dr2=0 rise=1 from=0 to=6u
meas tran su2_down find v(s2) when dr2=0 fall=1 from=6u to=12u
echo "release_vdc1_v = $&su1_up"
echo "reset_vdc1_v = $&su1_down"
echo "release_vdc2_v = $&su2_up"
echo "reset_vdc2_v = $&su2_down"
meas tran t_su3 when v(rstn3)=vh2 rise=1 from=1u
let startup_step_delay = t_su3 - 1.00005e-6
echo "startup_step_delay_s = $&startup_step_delay"

* tank shunt: the AC clamp's trips on VDC1, S_OVP to the shunt's gate
meas tran ov_up find v(o1) when v(xo1.gtk)=vh1 rise=1 from=0 to=6u
meas tran ov_down find v(o1) when v(xo1.gtk)=vh1 fall=1 from=6u to=12u
meas tran t_s1 when v(xo2.gtk)=vh1 rise=1 from=1u
meas tran t_s2 when v(xo2.gtk)=vh1 fall=1 from=2u
let shunt_on_delay = t_s1 - 1.0001e-6
let shunt_off_delay = t_s2 - 2.0001e-6
echo "ac_clamp_on_v = $&ov_up"
echo "ac_clamp_off_v = $&ov_down"
echo "shunt_on_delay_s = $&shunt_on_delay"
echo "shunt_off_delay_s = $&shunt_off_delay"
.endc
.end
