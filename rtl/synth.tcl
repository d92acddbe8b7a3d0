# yosys -c rtl/synth.tcl, from the project root
yosys -import

set pdk   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib   $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out   [expr {[info exists ::env(CTRL_OUT)] ? $::env(CTRL_OUT) : "build/ctrl"}]

read_liberty -lib $lib
read_slang rtl/trabrok_ctrl.sv --top trabrok_ctrl
hierarchy -check -top trabrok_ctrl
synth -top trabrok_ctrl -flatten

# flops: set-type synchroniser bits become reset flops with inverters
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -noinit
tee -o $out/trabrok_ctrl.stat stat -liberty $lib
write_verilog -noattr -noexpr $out/trabrok_ctrl.v
