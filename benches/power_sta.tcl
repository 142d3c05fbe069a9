# Power bench: the synthesised logic's power with the tracking run's activity

# check the settings
foreach name {POWER_LIBERTY POWER_NETLIST POWER_VCD POWER_SCOPE POWER_CK_DIV_NS POWER_HCLK_NS POWER_LOAD_FF POWER_SLEW_NS} {
    if {![info exists ::env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}

# read the cells and the netlist
foreach lib $::env(POWER_LIBERTY) {
    read_liberty $lib
}
read_verilog $::env(POWER_NETLIST)
link_design lq_logic
set_cmd_units -time ns -capacitance fF
report_units

# clocks, loads and input edges
create_clock -name ck_div -period $::env(POWER_CK_DIV_NS) [get_ports ck_div]
create_clock -name hclk -period $::env(POWER_HCLK_NS) [get_ports hclk]
set_clock_groups -asynchronous -group ck_div -group hclk
set_load $::env(POWER_LOAD_FF) [all_outputs]
set_input_transition $::env(POWER_SLEW_NS) [all_inputs]

# activity from the tracking run, then the power
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_power -digits 6
puts "power_report_done"
