# synth.tcl: rtl/ctrl.sv onto sg13g2_stdcell, typical Liberty
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
file mkdir $out

# Read with the native frontend, which keeps the declared port order that
# d_cosim binds by position (read_slang moved 'test' to second place).
read_liberty -lib $lib
read_verilog -sv rtl/ctrl.sv
hierarchy -check -top ctrl
synth -flatten -top ctrl

# flops and gates
dfflibmap -liberty $lib
opt_clean
abc -liberty $lib
opt_clean -purge

# tie cells, no undriven nets
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -noinit
tee -o $out/ctrl_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/ctrl_syn.v
