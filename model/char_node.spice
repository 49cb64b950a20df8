model char_node: the capacitance that AC sees besides C_RX, at VDC2 and the carrier
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/core.spice

* The core with its wire loads, the tank shunt, the clock recovery and
* ip/alnor.spice's wire load on AC, every switch off; the selectors are
* ideal, because their outputs float at DC.
Vr1 r1 0 3.0
Vr2 r2 0 1.2
Vref0 vr0 0 {vref}
Rref vr0 vref 1k
Ib1 r1 ib1 5u
Ib2 r1 ib2 5u
Ib3 r1 ib3 5u
Vac ac 0 dc 1.2 ac 1
Xcore ac r1 r2 0 vmax vmin r2 0 0 0 0 0 r1 ib1 ib2 core
Bvmax vmax 0 V = max(v(ac), 3.0)
Bvmin vmin 0 V = min(v(ac), 0)
Xovp ac r1 r2 0 vmin vref 0 r1 ovp
Xclk ac r2 r1 0 ib3 clk clkrec
Cw ac 0 @C_WIRE_AC@
.options rshunt=1e10

.control
set num_threads=1
ac lin 1 13.56e6 13.56e6
let c = abs(imag(i(vac)))/(2*pi*13.56e6)
echo "cac_f = $&c"
.endc
.end
