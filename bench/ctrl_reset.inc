* ctrl_reset.inc: the controller's gate netlist as after power-up
* The start-up detector's rstn is forced low at t = 0 so that the flops see a
* reset edge; the real reset value of the hold code then acts.
.model ctrl_cosim d_cosim (simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl.vvp"] delay=0.2n)
.ic v(xdut.rstn)=0
