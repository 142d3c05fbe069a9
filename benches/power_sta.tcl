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

# count the pins by activity origin
set origins [dict create vcd 0 clock 0]
set default_cells [dict create]
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] eq "internal"} {
        continue
    }
    set origin [lindex [get_property $pin activity] 2]
    dict incr origins $origin
    if {$origin ni {vcd clock}} {
        set cell [get_cells -of_objects $pin]
        dict set default_cells [get_full_name $cell] $cell
    }
}
dict for {origin count} $origins {
    puts "activity_origin $origin $count"
}

# list the power of cells at OpenSTA's own activity
puts "default_activity_cells [dict size $default_cells]"
if {[dict size $default_cells] > 0} {
    report_power -instances [dict values $default_cells] -digits 6 -format json
}
puts "default_activity_done"
puts "power_report_done"
