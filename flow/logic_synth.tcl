# Logic synthesis of rovmep_ctrl
#
# Run from the project's root as
#   yosys -p "tcl flow/logic_synth.tcl LIBERTY OUTPUT_FOLDER RTL_FILE..."
# It writes rovmep_ctrl.v (sg13g2_stdcell netlist of rovmep_ctrl and rovmep_core, with the
# switch as an instance of a black box that the netlist does not define) and stat.json
# into OUTPUT_FOLDER.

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

# Read and elaborate the RTL, every instance its own module
read_slang -D SYNTHESIS --keep-hierarchy --top rovmep_ctrl {*}$sources
hierarchy -check -top rovmep_ctrl

# Keep the switched core and its switch as modules of their own
# The core's cells take VDD_CORE, so the netlist must tell them from the always-on cells.
# The switch has no logic view, so it stays a kept black box.
foreach module {rovmep_core rovmep_power_switch} {
    set elaborated "$module\$rovmep_ctrl.[dict get {rovmep_core core rovmep_power_switch switch} $module]"
    chtype -map $elaborated $module rovmep_ctrl
    yosys rename $elaborated $module
}
setattr -mod -set keep_hierarchy 1 rovmep_core
blackbox rovmep_power_switch
setattr -set keep 1 rovmep_ctrl/t:rovmep_power_switch

# Synthesise, flat below the kept modules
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
tee -q -o $folder/stat.json stat -json -liberty $liberty -top rovmep_ctrl
write_verilog -noattr -noexpr -nohex -nodec $folder/rovmep_ctrl.v
