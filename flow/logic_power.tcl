# Logic power of rovmep_ctrl from a VCD
#
# Run with OpenSTA as
#   sta -no_init -no_splash -exit flow/logic_power.tcl
# with these variables in the environment
#   ROVMEP_LIBERTY  the kit's typical Liberty
#   ROVMEP_NETLIST  the Yosys netlist of rovmep_ctrl
#   ROVMEP_VCD      the activity of one state
#   ROVMEP_SCOPE    the netlist's instance in the VCD, as bench/instance

foreach name {ROVMEP_LIBERTY ROVMEP_NETLIST ROVMEP_VCD ROVMEP_SCOPE} {
    if {![info exists ::env($name)]} {
        puts "logic_power: error: $name is not set"
        exit 1
    }
}

# Read and link the design
read_liberty $::env(ROVMEP_LIBERTY)
read_verilog $::env(ROVMEP_NETLIST)
link_design rovmep_ctrl

# Define the architecture's clocks
create_clock -name CLK_BUCK -period 1000 [get_ports CLK_BUCK]
create_clock -name CLK_DIG -period 20 [get_ports CLK_DIG]
set_clock_groups -name domains -asynchronous -group CLK_BUCK -group CLK_DIG

# Read the activity of the simulation
# read_vcd needs the clocks, and warns where the simulated period differs from them.
read_vcd -scope $::env(ROVMEP_SCOPE) $::env(ROVMEP_VCD)
report_activity_annotation

# Remove the clocks before report_power
# report_power gives every pin of a clock network the activity of its clock and ignores
# the VCD there. CLK_DIG would then toggle at 50 MHz in every state, although the ring
# runs only inside a window at about 200 ns. Without clocks each pin, gated clocks and
# both clock-gate pins included, takes its activity from the VCD.
unset_clock_groups -asynchronous -name domains
delete_clock [all_clocks]

# Report where the activity of each pin comes from
# The internal state pins of the Liberty flip-flops carry no activity of their own, and
# neither do the pins of the core's hierarchical instance or of the switch, which has no
# Liberty view and draws no dynamic power.
set origins [dict create]
foreach port [get_ports *] {
    dict incr origins [lindex [get_property $port activity] 2]
}
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] eq "internal" || [get_property $pin is_hierarchical]} {
        continue
    }
    if {[get_property [get_cells -of_objects $pin] ref_name] eq "rovmep_power_switch"} {
        dict incr origins switch
        continue
    }
    dict incr origins [lindex [get_property $pin activity] 2]
}
dict for {origin count} $origins {
    puts "activity origin $origin $count"
}
foreach port {CLK_BUCK CLK_DIG} {
    puts "activity port $port [get_property [get_ports $port] activity]"
}

# Report the power
# report_power adds a pin's unconditional internal_power group to its conditional ones.
# The kit's flip-flops have both on CLK and D, so their clock energy reads about twice the
# conditional tables.
report_power -digits 6
