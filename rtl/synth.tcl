yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(GATES_DIR)

read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer --keep-hierarchy
synth -top sequencer

# the core and the always-on part stay apart, because they sit on two supplies
foreach part {core aon} {
    yosys rename sequencer_$part\$sequencer.$part sequencer_$part
    yosys chtype -map sequencer_$part\$sequencer.$part sequencer_$part
}

# kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
splitnets -ports
opt_clean -purge

# constants from tie cells, and a buffer where two ports share one net (en_bias and en_filter),
# because a spice subcircuit can't join two of its ports without a device
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
hierarchy -purge_lib

tee -o $out/sequencer.stat stat -liberty $liberty
write_verilog -noattr $out/sequencer.v
write_json $out/sequencer.json
