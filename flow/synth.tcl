# synthesis for leakage, run by the flow in place of its own: the areas of SYNTH_LIB are the fast
# corner's leakage, so that abc's area recovery minimises leakage
yosys -import
set lib $::env(SYNTH_LIB)
set dont_use {}
foreach cell $::env(DONT_USE_CELLS) { lappend dont_use -dont_use $cell }

read_liberty -lib $lib
foreach file $::env(VERILOG_FILES) { read_verilog -defer -sv $file }
hierarchy -check -top $::env(DESIGN_NAME)
synth -flatten -nofsm -top $::env(DESIGN_NAME)
opt -purge
dfflibmap -liberty $lib {*}$dont_use
opt
setundef -zero
# the hop and its decode for speed (band to code within 2 ns into the dac's 20 fF), the rest
# for the clock
set constr [open $::env(OBJECTS_DIR)/hop.constr w]
puts $constr "set_driving_cell sky130_fd_sc_hd__buf_2\nset_load 20"
close $constr
abc -liberty $lib {*}$dont_use -D 1200 -constr $::env(OBJECTS_DIR)/hop.constr jolmix_ctrl_hop jolmix_ctrl_decode
abc -liberty $lib {*}$dont_use -D $::env(ABC_CLOCK_PERIOD_IN_PS) $::env(DESIGN_NAME)
splitnets
opt_clean -purge
hilomap -singleton -hicell {*}$::env(TIEHI_CELL_AND_PORT) -locell {*}$::env(TIELO_CELL_AND_PORT)
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert -mapped
tee -o $::env(REPORTS_DIR)/synth_stat.txt stat
write_verilog -noattr -noexpr -nohex -nodec $::env(RESULTS_DIR)/1_2_yosys.v
