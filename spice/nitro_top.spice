* nitro_top: nitro_ref with its wake-up sequencer, for benches only
.include nitro_ref.spice

.subckt nitro_top vdda vddd vss en clk rst_n vref ready
xseq vddd vss clk rst_n en boost ready nitro_seq
xref vdda vss en boost vref nitro_ref

* sequencer to macro, about 50 um
xwire_boost boost vss cparasitic c=5f
.ends nitro_top
