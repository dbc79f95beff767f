yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/logic/trim_sar.syn.v

# READ
read_liberty -lib $liberty
read_verilog -sv rtl/trim_sar.sv
hierarchy -check -top trim_sar

# GENERIC SYNTHESIS
synth -top trim_sar -flatten

# MAP TO KIT CELLS
# Flops with Q_N and scan flops are excluded because sg13g2_dfrbpq_1 leaks
# about 10% less than sg13g2_dfrbp_1.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_* -dont_use sg13g2_sdf*
abc -liberty $liberty
opt_clean -purge

# CONSTANTS AND CLEANUP
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $output
