# Sequencer synthesis
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/sequencer
file mkdir $out

# Read the kit cells as black boxes
puts "synth_sequencer: reading $liberty"
read_liberty -lib $liberty

# Read the RTL
read_slang $root/rtl/blerf8_sequencer.sv --top blerf8_sequencer

# Map to kit cells
puts "synth_sequencer: mapping to sg13g2_stdcell"
synth -top blerf8_sequencer -flatten
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Check the clamp gates survived
select -assert-count 16 t:sg13g2_and2_2

# Write the netlist and its cell count
tee -q -o $out/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/blerf8_sequencer.v
puts "synth_sequencer: wrote $out/blerf8_sequencer.v"
