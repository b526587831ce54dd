# Synthesis of nitro_seq to sg13g2_stdcell, run as: yosys -q -c scripts/synth_seq.tcl

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/seq

yosys read_liberty -lib $liberty
yosys read_slang rtl/nitro_seq.sv
yosys hierarchy -check -top nitro_seq
yosys synth -top nitro_seq -flatten

# Cell mapping
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# The netlist writer takes no constants or assigns, so constants go through
# tie cells and nets that join two ports get a buffer.
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

yosys check -assert -noinit
yosys stat -liberty $liberty
yosys write_verilog -noattr build/seq/nitro_seq.v
