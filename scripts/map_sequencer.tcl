yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/sequencer

read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer
synth -top sequencer -flatten

# CELL MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o build/sequencer/sequencer_cells.txt stat -liberty $liberty

# NETLISTS
write_verilog -noattr build/sequencer/sequencer_mapped.v
exec python3 scripts/map_sequencer.py build/sequencer/sequencer_mapped.v \
  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
  build/sequencer/sequencer_gates.spice
