# Synthesis of the controller
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_slang rtl/pl_strdec.sv rtl/pl_ctrl.sv --top pl_ctrl
synth -top pl_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean
tee -o [file rootname $::env(SYNTH_OUT)].stat stat -liberty $lib
write_verilog -noattr -noexpr $::env(SYNTH_OUT)
