# Synthesis of bias_cal to the SG13G2 standard cells, run from the project root
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build

read_liberty -lib $liberty
read_slang rtl/bias_cal.sv
hierarchy -check -top bias_cal
synth -top bias_cal -flatten

# no latches may survive
select -assert-none t:\$dlatch t:\$adlatch t:\$_DLATCH_*

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants from tie cells, and a buffer wherever two ports share a net
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert -noinit
stat -liberty $liberty
write_json build/bias_cal.json
write_verilog -noattr build/bias_cal_netlist.v
