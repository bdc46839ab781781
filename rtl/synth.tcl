# Sequencer synthesis to sg13g2_stdcell, run from the repository root with PDK_ROOT set
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/seq.sv
hierarchy -check -top seq
synth -top seq -flatten

# Flops without scan
dfflibmap -liberty $liberty -dont_use sg13g2_sdf*
opt

# Logic
# The kit already marks its clock-gating cells dont_use. We exclude them here as well, so the
# gated clock can only come out as the plain OR of clk and stop.
abc -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_*lgcp*
opt_clean -purge

# Constants and feed-throughs
# pd_a is a copy of pd. A buffer cell keeps the two pins apart in the SPICE netlist.
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_2 A X
opt_clean -purge

# Reports and netlist
file mkdir build/rtl
tee -q -o build/rtl/seq_stat.txt stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec build/rtl/seq_gates.v
