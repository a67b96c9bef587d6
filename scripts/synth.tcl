# Synthesis of thrumel_ctrl onto the kit's standard cells (yosys -c)
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SYNTH_OUT)

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top thrumel_ctrl $root/rtl/thrumel_ctrl.sv
synth -top thrumel_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr $out.v
write_json $out.json
