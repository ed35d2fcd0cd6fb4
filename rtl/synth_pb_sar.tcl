# Yosys synthesis of pb_sar onto the SG13G2 standard cells (yosys -c, from the project root)

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl
file mkdir $out

# The Liberty cells are read first as black boxes, so read_slang resolves the clock gate instance.
yosys read_liberty -lib $liberty
yosys read_slang -I rtl rtl/pb_sar.sv --top pb_sar
yosys hierarchy -check -top pb_sar

# Generic synthesis
yosys synth -top pb_sar -flatten

# Technology mapping
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# Constants through tie cells, one each
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# An output driven straight from another port would need a wire inside the SPICE subcircuit.
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert

yosys tee -o $out/pb_sar_stat.txt stat -liberty $liberty
yosys write_json $out/pb_sar.json
yosys write_verilog -noattr $out/pb_sar_synth.v
