# ALNOR block interfaces

The conventions every block in ip/ keeps, so that blocks designed apart fit in
ip/alnor.spice. Ports are in the order given; a file holds one `.subckt` of the
file's name, hand-written, sg13_hv MOS unless a kit standard cell is named.

## Nodes and levels
| node | meaning | level |
|---|---|---|
| ac | coil node (hot end of the tank) | -0.3 V .. VDC1+0.3 V, up to VDC1+0.55 V (under 3.6 V) in clamp mode |
| vdc1 | upper rail, 3.0 V target | 1.8 .. 3.3 V in operation |
| vdc2 | lower rail and coil cold end, 1.2 V target | 1.08 .. 1.32 V band |
| gnd | substrate and ground (node 0 at the top) | 0 |
| vmax | max(ac, vdc1), n-well of SP and of the AC-side PMOS | |
| vmin | min(ac, gnd), off-gate rail of SN | |
| vref | 0.6 V reference from the bench, through 1 kohm (bench/rx_dut.inc) | carries regcmp 2's hysteresis network (RA about 14 kohm to RF about 1.8 Mohm, up to 0.33 uA each way) and div1's VREF leg, so a source resistance adds to RA and widens VDC2's window |
| ib_* | bias: 5 uA sourced INTO the consumer's ib pin from VDC1 by the bias block's PMOS mirror; the consumer sinks it in a diode-connected sg13_hv_nmos to gnd and mirrors it | |

Logic-level signals (from or to the controller, which runs on VDC2):
| signal | from | to | level, sense |
|---|---|---|---|
| clk | clkrec | ctrl | 0..VDC2; high while AC > VDC2 |
| vfb1, vfb2 | regcmp (one per rail) | ctrl | 0..VDC2; high while the rail is ABOVE its threshold (rail full) |
| en_p | ctrl (stdcell buffer on VDC2) | acmp_p | 0..VDC2; high = SP's active diode may conduct; low = SP off, the tank clamps from AC to VDC2 above about VDC1 + 0.45 V |
| arm_p | acmp_p | sw_p | 0..VMAX; low from SP's turn-off until AC is a threshold below VDC1: SP's gate is charged from VDC1, VMAX is tied to VDC1 and SP cannot fire again |
| hold4 .. hold0 | ctrl (stdcell buffers on VDC2) | acmp_n | 0..VDC2; SN's hold after its current reverses, code x 0.51 ns (MSB first) |
| s_ovp | ctrl (buffer) | ovp | 0..VDC2; high = tank shunt on (P4, freewheel) |
| fp_req | ctrl (buffer) | startup | 0..VDC2; high = request forced passive |
| fp_n | startup | sw_p, sw_n, ovp | 0..VDC1; low or unpowered = passive doubling (switches as diodes, shunt and tank clamp off) |
| vrefx | div1 | regcmp 1 | 0.1965 VDC2 + 0.607 VREF, so that regcmp 1 decides on VDC1 - VDC2 |
| rstn | startup | ctrl | 0..VDC2; low = controller in reset; from the rail detector alone |
| tm1, tm0, test | pins | ctrl | 0..VDC2 |

## Modes
- Steering: SN conducts as an active diode in every period, turning on
  above ground to make up for its delay, and stays on for the hold after its
  current reverses. There is no clamp mode on SN.
- Clamp mode: with en_p low SP stays off. When AC rises above about
  VDC1 + 0.45 V, acmp_p switches on a clamp NMOS in sw_p from AC to VDC2
  until AC falls back below that level. The coil current then circulates
  through the clamp and charges neither rail. A skipped positive half-cycle
  that does not reach the level keeps its energy in the tank.
- Passive (fp_n low): SP's gate at VDC1, SN's gate at GND (diode-connected
  switches), tank shunt off with its gate at VMIN, tank clamp off. The VDC2
  clamp and the AC clamp of ovp work without the logic.

## Blocks
| cell | ports |
|---|---|
| sw_p | ac vdc1 vmax vdc2 gnd in_p fp_n in_c arm_p |
| sw_n | ac gnd vmin vdc1 vdc2 in_n fp_n |
| acmp_p | ac vdc1 vmax vdc2 gnd en_p ib out_p out_c arm_p |
| acmp_n | ac gnd vmin vdc1 vdc2 hold4 hold3 hold2 hold1 hold0 ib out_n |
| vmax_sel | ac vdc1 vmax |
| vmin_sel | ac gnd vmin |
| regcmp | vfb vref vdd vdd2 vss ib out |
| clkrec | ac vdc2 vdd gnd ib clk |
| div1 | vdc1 vdc2 vref vfb vrefx gnd |
| div2 | vdc2 vfb gnd |
| startup | vdc1 vdc2 gnd vref fp_req fp_n rstn |
| ovp | ac vdc1 vdc2 gnd vmin vref s_ovp fp_n |
| cl2 | vdc2 gnd |
| bias | vdd gnd ib_ap ib_an ib_r1 ib_r2 ib_ck |
| core | ac vdc1 vdc2 gnd vmax vmin en_p hold4 hold3 hold2 hold1 hold0 fp_n ib_ap ib_an |
| ctrl_io | clk vfb1 vfb2 rstn tm1 tm0 en_p hold4 hold3 hold2 hold1 hold0 s_ovp fp_req test vdc2 gnd |
| alnor | ac vdc1 vdc2 gnd vref tm1 tm0 test vdc1q vdc2q |

Inside the core, out_p / in_p, out_c / in_c and out_n / in_n are 0..VDC1
logic, high = SP, the tank clamp and SN on. out_p can be high only while en_p
is high, and out_c only while it is low.
