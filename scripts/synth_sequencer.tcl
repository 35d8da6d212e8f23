yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# cell mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# clock gate check
# clk may reach only the two pin gates, and every flip-flop and the latch must be
# clocked from them, because a gate split over two cells can pass a glitch of clk
# in power-down
select -assert-count 2 w:clk %co1 c:* %i
select -assert-count 1 w:gated_clock %ci1 t:sg13g2_and2_* %i
select -assert-count 2 w:gated_clock %ci1 t:sg13g2_and2_* %i %ci1:+\[A,B\] w:clk w:en %u %i
select -assert-count 1 w:gated_low %ci1 t:sg13g2_nor2b_* %i
select -assert-count 1 w:gated_low %ci1 t:sg13g2_nor2b_* %i %ci1:+\[A\] w:clk %i
select -assert-count 1 w:gated_low %ci1 t:sg13g2_nor2b_* %i %ci1:+\[B_N\] w:en %i
select -assert-count 1 w:falling_clock %ci1 t:sg13g2_inv_* %i
select -assert-count 1 w:falling_clock %ci1 t:sg13g2_inv_* %i %ci1:+\[A\] w:gated_clock %i

# clocked cells
select -assert-count 11 t:sg13g2_df* t:sg13g2_sdf* t:sg13g2_dl* t:sg13g2_*gcp* %u %u %u
select -assert-count 5 w:gated_clock %co1 t:sg13g2_dfrbpq_1 %i
select -assert-count 6 w:gated_clock %co1 c:* %i
select -assert-count 5 w:falling_clock %co1 t:sg13g2_dfrbpq_1 %i
select -assert-count 5 w:falling_clock %co1 c:* %i
select -assert-count 1 w:gated_low %co1 t:sg13g2_dlhrq_1 %i
select -assert-count 1 w:gated_low %co1 c:* %i
select -assert-none t:sg13g2_df* %ci1:+\[CLK\] w:* %i w:gated_clock w:falling_clock %u %d
select -assert-none t:sg13g2_dl* %ci1:+\[GATE,GATE_N\] w:* %i w:gated_low %d

check -assert
stat -liberty $liberty
write_verilog -noattr build/sequencer_netlist.v
write_json build/sequencer.json
