* regcmp.spice - ALNOR regulation comparator (one per rail).
* Ports: vfb vref vdd vdd2 vss ib out
*   vfb  : divided rail (from div1 / div2), near 0.6 V
*   vref : 0.6 V reference (gate load plus the hysteresis network, < 0.3 uA)
*   vdd  : VDC1 (first stage), vdd2: VDC2 (second stage and output inverters)
*   vss  : ground / substrate
*   ib   : 5 uA sourced into this pin by the bias block
*   out  : 0..VDC2, HIGH while vfb is above the threshold (rail full)
* Two-stage op-amp used open loop:
*   stage 1: PMOS pair (vfb vs vrh) on an NMOS mirror, from VDC1 because a
*            0.6 V input needs the PMOS pair's headroom. RL across the mirror
*            (x to g3) keeps x within about +-0.15 V of its trip point, so it
*            never saturates and recovers in ns;
*   stage 2: on VDC2, differential to single-ended (x and g3 drive it in
*            opposite senses), so its output y swings 0..VDC2 and the
*            inverters need no level shifter.
* Hysteresis: resistive positive feedback on the reference side. vrh is the
* tap of RA (to vref) and RF (to fb, the inverse of out on 0..VDC2):
*   k = RA/(RA+RF) = 1/133 (unit resistors, 1 and 132 units)
*   out low : vfb threshold = vref + k*(VDC2 - vref)  (rising)
*   out high: vfb threshold = vref*(1 - k)            (falling)
*   with VDC2 = 1.2 V and vref = 0.6 V: 0.6045 V / 0.5955 V (+-0.75 %).
* vref sees only RA+RF (about 1.8 Mohm) to fb: +-0.33 uA at most.
* feedback_length sets each RF unit; regcmp 1 sits behind div1's vrefx node
* (58.5 kohm) and takes 1692u to keep k = 1/133 (ip/div1.spice).
* Measured (bench/blk_regcmp.spice, tt, schematic): thresholds 0.6045 /
* 0.5948 V, delay 7.8 / 8.2 ns at 10 mV past each threshold (from 10 mV past
* the other one), 19.0 uA including the 5 uA ib (mean of both output states).
* slow_cold 9.0 / 9.8 ns, 15.6 uA; fast_hot 6.8 / 6.7 ns, 24.7 uA.
* Mismatch (12 seeds, tt): offset sigma about 4 mV, above the 8 mV (3 sigma)
* budget: stage 2 (M5/M7, M6/M8) is divided only by stage 1's gain of about 4.
.subckt regcmp vfb vref vdd vdd2 vss ib out params: feedback_length=330u
* ---- bias: ib into a diode, mirrored to PMOS gate lines on VDC1 and VDC2 ----
XMB0 ib ib vss vss sg13_hv_nmos w=4u l=2u
* about 0.3 uA into the VDC1 PMOS diode (long L: small current)
XMB1 pb ib vss vss sg13_hv_nmos w=0.5u l=4u
XMB2 pb pb vdd vdd sg13_hv_pmos w=0.5u l=4u
* ---- stage 1 ----
* pbias diode 0.5/4 (about 0.3 uA); tail 5/2 (about 5 uA)
XMT tail pb vdd vdd sg13_hv_pmos w=5u l=2u
* input pair 20u/1u: weak inversion (high gm at 2.5 uA); Avt 4.5 mV.um gives
* 1.4 mV sigma for the pair; each in its own n-well tied to the tail (no body effect)
XM1 g3 vfb tail tail sg13_hv_pmos w=20u l=1u
XM2 x vrh tail tail sg13_hv_pmos w=20u l=1u
* NMOS mirror load 2u/2u: gm well below the pair's, so its mismatch is divided
XM3 g3 g3 vss vss sg13_hv_nmos w=2u l=2u
XM4 x g3 vss vss sg13_hv_nmos w=2u l=2u
* RL limits stage 1's swing to about +-0.15 V around the trip point (x = g3),
* so x never saturates and recovers in ns; at balance it carries no current,
* so it adds no offset. Stage-1 gain is about 4.
XRL x g3 vss rhigh w=0.5u l=75u
* ---- stage 2 (on VDC2) ----
* Differential to single-ended: M5 (gate x) pulls y down, M7 (gate g3) feeds
* the VDC2 mirror M8/M6 that pulls y up. x and g3 move in opposite
* directions, so y is driven by both; M5 = M7 and M6 = M8, so y balances
* exactly where x = g3 (no systematic offset). About 3 uA a branch.
XM5 y x vss vss sg13_hv_nmos w=1u l=1u
XM7 pb2 g3 vss vss sg13_hv_nmos w=1u l=1u
XM8 pb2 pb2 vdd2 vdd2 sg13_hv_pmos w=2u l=0.5u
XM6 y pb2 vdd2 vdd2 sg13_hv_pmos w=2.1u l=0.5u
* ---- output inverter (to the controller) and feedback inverter ----
XMO1 out y vdd2 vdd2 sg13_hv_pmos w=2u l=0.4u
XMO2 out y vss vss sg13_hv_nmos w=1u l=0.45u
XMF1 fb out vdd2 vdd2 sg13_hv_pmos w=1u l=0.4u
XMF2 fb out vss vss sg13_hv_nmos w=0.5u l=0.45u
* ---- hysteresis network: unit rhigh 1u x 10u (about 13.8 kohm) ----
XRA vref vrh vss rhigh w=1u l=10u
XRF1 vrh rf1 vss rhigh w=1u l={feedback_length}
XRF2 rf1 rf2 vss rhigh w=1u l={feedback_length}
XRF3 rf2 rf3 vss rhigh w=1u l={feedback_length}
XRF4 rf3 fb vss rhigh w=1u l={feedback_length}
.ends regcmp
