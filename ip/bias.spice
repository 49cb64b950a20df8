* bias.spice - ALNOR self-biased current reference with start-up.
* Ports: vdd gnd ib_ap ib_an ib_r1 ib_r2 ib_ck
*   vdd   : VDC1 (3.0 V; starts and works from about 1.8 V)
*   ib_*  : each SOURCES about 5 uA into a consumer's diode-connected NMOS
*           (ib_ap acmp_p, ib_an acmp_n, ib_r1 regcmp 1, ib_r2 regcmp 2,
*           ib_ck clkrec)
* Core: beta multiplier (constant-gm type). MN1 diode, MN2 = 8 x MN1 with the
* resistor RS in its source; PMOS mirror MP1/MP2 forces equal branch currents, so
* I = gm-type current set by RS (about n*Ut*ln(8)/RS in weak inversion).
* The consumers' input pairs then have gm tied to 1/RS, which keeps the
* comparator speed steady over temperature and process.
* Start-up: MSU pulls the PMOS gate line down while the core carries no
* current. Its gate node nst is pulled up by the long PMOS MSP (always on,
* about 0.1 uA) and pulled down by MSD, a copy of the core current, once the
* core runs; then MSU is off and draws nothing.
* Budget: core 2 x 5 uA + start-up 0.1 uA = about 10 uA (the 25 uA sourced
* into the consumers are counted in their own budgets).
.subckt bias vdd gnd ib_ap ib_an ib_r1 ib_r2 ib_ck
* ---- core ----
* PMOS mirror, L = 2 um for output resistance (vdd moves 1.8 .. 3.3 V)
XMP1 vpb vpb vdd vdd sg13_hv_pmos w=4u l=2u
XMP2 vnb vpb vdd vdd sg13_hv_pmos w=4u l=2u
* NMOS pair: MN1 diode, MN2 eight unit copies (separate instances match best)
XMN1 vnb vnb gnd gnd sg13_hv_nmos w=4u l=2u
XMN2 vpb vnb ns gnd sg13_hv_nmos w=4u l=2u m=8
* RS: sets the core current, about 5 uA. rppd (260 ohm/sq, +170 ppm/K,
* +-10 % over corners) rather than rhigh (-2300 ppm/K, +-25 %): with rhigh the
* PTAT current spread 2.7 .. 11 uA from slow_cold to fast_hot; with rppd
* 4.1 .. 6.8 uA. 114 squares, 1 um wide.
XRS ns gnd gnd rppd w=1u l=114u
* loop compensation and supply-step filtering of the PMOS gate line
XCP vdd vpb cap_cmim w=6u l=6u
* ---- start-up ----
* weak always-on pull-up, about 0.1 uA
XMSP nst gnd vdd vdd sg13_hv_pmos w=0.5u l=40u
* core-current copy holds nst low in normal operation
XMSD nst vnb gnd gnd sg13_hv_nmos w=4u l=2u
* pulls the PMOS gate line low while nst is high (core dead)
XMSU vpb nst gnd gnd sg13_hv_nmos w=1u l=1u
* ---- outputs: 1:1 copies of MP1, 5 uA each ----
XMO1 ib_ap vpb vdd vdd sg13_hv_pmos w=4u l=2u
XMO2 ib_an vpb vdd vdd sg13_hv_pmos w=4u l=2u
XMO3 ib_r1 vpb vdd vdd sg13_hv_pmos w=4u l=2u
XMO4 ib_r2 vpb vdd vdd sg13_hv_pmos w=4u l=2u
XMO5 ib_ck vpb vdd vdd sg13_hv_pmos w=4u l=2u
.ends bias
