# synth.tcl - synthesise rtl/ctrl.sv onto sg13g2_stdcell (typical Liberty,
# 1.20 V 25 C) into build/ctrl/ctrl_syn.v.
# Run from the project root:  TMPDIR=/tmp yosys -q -c flow/synth.tcl
# The kit is found through PDK_ROOT; abc needs a writable TMPDIR.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
file mkdir $out

# Cell interfaces (port directions) for check and write_verilog.
read_liberty -lib $lib
# The native SystemVerilog frontend keeps the declared port order, which the
# d_cosim instance relies on (ports are bound by position there). read_slang
# (Yosys 0.69) moved 'test' to second place, so it is not used here;
# rtl/build.sh checks the netlist's port order.
read_verilog -sv rtl/ctrl.sv
hierarchy -check -top ctrl
synth -flatten -top ctrl

# Flops: the library has posedge flops with an active-low asynchronous reset
# (sg13g2_dfrbp_1); reset-to-one and negedge flops are legalised with
# inverters around it.
dfflibmap -liberty $lib
opt_clean
abc -liberty $lib
opt_clean -purge

# Constants through tie cells; no undriven nets may remain.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -noinit
tee -o $out/ctrl_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/ctrl_syn.v
