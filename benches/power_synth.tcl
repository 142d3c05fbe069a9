# Power bench: lq_logic on the kit's cells

# check the settings
foreach name {POWER_ROOT POWER_LIBERTY POWER_DFF_LIBERTY POWER_DONT_USE POWER_TIEHI POWER_TIELO POWER_BUFFER POWER_NETLIST} {
    if {![info exists ::env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}
set libs {}
foreach lib $::env(POWER_LIBERTY) {
    lappend libs -liberty $lib
}
set dont_use {}
foreach cell $::env(POWER_DONT_USE) {
    lappend dont_use -dont_use $cell
}

# read the logic and the cells
yosys read_slang {*}[lsort [glob $::env(POWER_ROOT)/rtl/lq_*.sv]]
foreach lib $::env(POWER_LIBERTY) {
    yosys read_liberty -lib $lib
}
yosys hierarchy -check -top lq_logic

# synthesise flat, with no latch
yosys synth -top lq_logic -flatten
yosys select -assert-none {t:$_DLATCH_*} {t:$dlatch} {t:$_SR_*}
yosys delete {t:$scopeinfo}

# map registers and gates
yosys dfflibmap -liberty $::env(POWER_DFF_LIBERTY) {*}$dont_use
yosys opt
yosys abc {*}$libs {*}$dont_use
yosys opt_clean

# Put a kit buffer on every input, so that the ports' loads (the registers' clock pins on ck_div
# above all) are switched by a cell whose power OpenSTA counts.
yosys hilomap -singleton -hicell {*}$::env(POWER_TIEHI) -locell {*}$::env(POWER_TIELO)
yosys iopadmap -bits -inpad {*}$::env(POWER_BUFFER)
yosys opt_clean -purge

# check that every cell is the kit's, then write
yosys select -assert-none {t:$*}
yosys check -assert
yosys tee -o $::env(POWER_NETLIST).stat stat {*}$libs
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(POWER_NETLIST)
