* clkrec.spice - ALNOR carrier recovery comparator.
* Ports: ac vdc2 vdd gnd ib clk
*   ac   : coil node, -0.3 .. VDC1+0.3 V at 13.56 MHz
*   vdc2 : coil cold end (the comparison level) and this block's supply
*   vdd  : VDC1; not used by this design (kept for the fixed port list)
*   ib   : 5 uA sourced into this pin by the bias block
*   clk  : 0..VDC2, HIGH while ac is above vdc2
* Everything but the bias runs from VDC2, so the block works as soon as VDC2
* is about 0.9 V (start-up), and the stage outputs are already VDC2 levels.
* stage 1: NMOS pair with rhigh loads to VDC2 (gain about 6, output swing
*   limited to the 0.3 V load drop, so it recovers fast from the full-swing
*   input). With ac far above vdc2, M1's source simply follows its drain
*   (no stress: gate-source stays below 2.5 V).
* stage 2: differential to single-ended (as in regcmp): M5 (gate b) pulls y
*   down, M7 (gate a) feeds the PMOS mirror M8/M6 that pulls y up; balanced
*   where a = b, so it adds no offset.
* Hysteresis: resistive positive feedback at the vdc2 input. vrh is the tap
*   of RA (to vdc2) and RF (to fb, low while clk is high): k = 1/120
*   clk low : ac must rise above vdc2                 (rising threshold)
*   clk high: ac must fall below vdc2*(1-k), 10 mV less (falling threshold)
* Mismatch: pair 20u/0.5u gives 3.1 mV sigma; stage 2 is divided by the gain.
* Current (tt, blk_clkrec): 23.7 uA including ib (tail 10, stage 2 about 8).
* Delay 2.5 / 3.2 ns on the full swing; clean down to a 20 mV amplitude
* (tt, no mismatch): hysteresis 10 mV + offset (3 sigma about 9 mV) against the
* 90-100 mV that the 5.5-6.2 ohm shunt leaves at 16 mA.
.subckt clkrec ac vdc2 vdd gnd ib clk
* ---- bias ----
XMB0 ib ib gnd gnd sg13_hv_nmos w=4u l=2u
* tail 10 uA (2x the ib diode)
XMT tail ib gnd gnd sg13_hv_nmos w=8u l=2u
* ---- stage 1 ----
XM1 a ac tail gnd sg13_hv_nmos w=20u l=0.5u
XM2 b vrh tail gnd sg13_hv_nmos w=20u l=0.5u
* loads about 60 kohm: 0.3 V drop at 5 uA
XRLA vdc2 a gnd rhigh w=1u l=42u
XRLB vdc2 b gnd rhigh w=1u l=42u
* ---- stage 2 (VDC2) ----
XM5 y b gnd gnd sg13_hv_nmos w=1u l=1u
XM7 m a gnd gnd sg13_hv_nmos w=1u l=1u
XM8 m m vdc2 vdc2 sg13_hv_pmos w=2u l=0.5u
XM6 y m vdc2 vdc2 sg13_hv_pmos w=2u l=0.5u
* ---- output inverter (drives the controller) and feedback inverter ----
XMO1 clk y vdc2 vdc2 sg13_hv_pmos w=4u l=0.4u
XMO2 clk y gnd gnd sg13_hv_nmos w=2u l=0.45u
XMF1 fb clk vdc2 vdc2 sg13_hv_pmos w=1u l=0.4u
XMF2 fb clk gnd gnd sg13_hv_nmos w=0.5u l=0.45u
* ---- hysteresis network: RA 1 unit, RF 119 units (unit 1u x 10u) ----
XRA vdc2 vrh gnd rhigh w=1u l=10u
XRF1 vrh rf1 gnd rhigh w=1u l=297.5u
XRF2 rf1 rf2 gnd rhigh w=1u l=297.5u
XRF3 rf2 rf3 gnd rhigh w=1u l=297.5u
XRF4 rf3 fb gnd rhigh w=1u l=297.5u
.ends clkrec
