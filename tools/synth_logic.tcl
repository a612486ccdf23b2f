# Yosys synthesis of puma_logic onto the SG13G2 standard cells

set liberty $::env(LIBERTY)
set out $::env(OUT)

yosys read_liberty -lib $liberty
yosys read_slang rtl/puma_logic.sv --top puma_logic
yosys hierarchy -check -top puma_logic
yosys synth -top puma_logic -flatten

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# Constants come from tie cells, and an output that only repeats another net
# gets a buffer, so the netlist needs no assignments.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert

yosys tee -o $out.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out.v
yosys write_json $out.json
