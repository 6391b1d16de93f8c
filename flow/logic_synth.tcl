# Logic synthesis of rovmep_ctrl
#
# Run from the project's root as
#   yosys -p "tcl flow/logic_synth.tcl LIBERTY OUTPUT_FOLDER RTL_FILE..."
# It writes rovmep_ctrl.v (flat netlist on sg13g2_stdcell) and stat.json into OUTPUT_FOLDER.

yosys -import

if {$argc < 3} {
    error "usage: logic_synth.tcl LIBERTY OUTPUT_FOLDER RTL_FILE..."
}
set liberty [lindex $argv 0]
set folder  [lindex $argv 1]
set sources [lrange $argv 2 end]

# Read the kit's cells as black boxes
# The RTL instantiates sg13g2_lgcp_1 under SYNTHESIS, and read_slang resolves it to these.
read_liberty -lib $liberty

# Read and elaborate the RTL
read_slang -D SYNTHESIS --top rovmep_ctrl {*}$sources
hierarchy -check -top rovmep_ctrl

# Synthesise flat
synth -flatten -top rovmep_ctrl

# Map onto the typical Liberty
dfflibmap -liberty $liberty
# dfflibmap puts an inverter before each falling-edge flip-flop, and opt merges them into one
opt -purge
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# Check and write
check -assert
tee -q -o $folder/stat.json stat -json -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $folder/rovmep_ctrl.v
