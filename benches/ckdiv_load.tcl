# Logic's load on ck_div

set root [pwd]
set out $root/build/ckdiv_load
file mkdir $out
if {[info exists ::env(FLOW_HOME)]} {
    set nldm $::env(FLOW_HOME)/platforms/asap7/lib/NLDM
} else {
    set nldm /opt/orfs/flow/platforms/asap7/lib/NLDM
}
set patterns {
    asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
    asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib
}
set dont_use {-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*}

# unpack the libraries
set libs {}
foreach name $patterns {
    set source $nldm/$name
    if {![file isfile $source]} {
        puts "Error: $source: no such library"
        exit 1
    }
    set target $out/[file rootname [file tail $name]]
    if {[file extension $name] eq ".gz"} {
        exec gzip -dc $source > $target
    } else {
        set target $out/$name
        file copy -force $source $target
    }
    lappend libs $target
}
set seq [lindex $libs end]
set liberty_args {}
foreach lib $libs {
    lappend liberty_args -liberty $lib
}

# synthesise as benches/power_synth.tcl does, without its input buffers
yosys read_slang {*}[lsort [glob $root/rtl/lq_*.sv]]
foreach lib $libs {
    yosys read_liberty -lib $lib
}
yosys hierarchy -check -top lq_logic
yosys synth -top lq_logic -flatten
yosys select -assert-none {t:$_DLATCH_*} {t:$dlatch} {t:$_SR_*}
yosys delete {t:$scopeinfo}
yosys dfflibmap -liberty $seq {*}$dont_use
yosys opt
yosys abc {*}$liberty_args {*}$dont_use
yosys opt_clean
yosys hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
yosys opt_clean -purge
yosys select -assert-none {t:$*}
yosys write_verilog -noattr -noexpr -nohex -nodec $out/lq_logic_cells.v

# read every pin's capacitance from the libraries: cap(cell,pin)
array set cap {}
foreach lib $libs {
    set fh [open $lib]
    set cell ""
    set pin ""
    while {[gets $fh line] >= 0} {
        if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> name]} {
            set cell $name
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> name]} {
            set pin $name
        } elseif {$pin ne "" && [regexp {^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;} $line -> value]} {
            if {![info exists cap($cell,$pin)]} {
                set cap($cell,$pin) $value
            }
        }
    }
    close $fh
}

# find the cell pins on ck_div in the netlist
set fh [open $out/lq_logic_cells.v]
set text [read $fh]
close $fh
set pins {}
foreach {whole cell body} [regexp -all -inline {([A-Za-z0-9_]+_ASAP7_75t_R)\s+\S+\s*\(([^;]*)\);} $text] {
    foreach {pinwhole pin net} [regexp -all -inline {\.([A-Za-z0-9_]+)\(\s*ck_div\s*\)} $body] {
        lappend pins [list $cell $pin]
    }
}
if {[llength $pins] == 0} {
    puts "Error: no cell pin on ck_div in $out/lq_logic_cells.v"
    exit 1
}

# sum the pins' capacitances, fF
set sum 0.0
array set count {}
foreach item $pins {
    lassign $item cell pin
    if {![info exists cap($cell,$pin)]} {
        puts "Error: no capacitance of $cell pin $pin in the libraries"
        exit 1
    }
    set sum [expr {$sum + $cap($cell,$pin)}]
    if {[info exists count($cell,$pin)]} {
        incr count($cell,$pin)
    } else {
        set count($cell,$pin) 1
    }
}
foreach key [lsort [array names count]] {
    lassign [split $key ,] cell pin
    puts [format "ckdiv_pins %s.%s = %d (%.4f fF each)" $cell $pin $count($key) $cap($key)]
}
puts [format "ckdiv_pin_count = %d" [llength $pins]]
puts [format "ckdiv_pins_sum_ff = %.4f" $sum]

# pick the clock buffer: the strongest BUFx* of the kit
# Yosys builds no clock tree, so every flop hangs on ck_div; the deck takes the input of one
# buffer in front of them instead, and the effort it sees from the flops' sum is printed.
set best ""
set best_size 0
foreach key [array names cap] {
    lassign [split $key ,] cell pin
    if {$pin ne "A" || ![regexp {^BUFx([0-9]+)f?_ASAP7_75t_R$} $cell -> size]} {
        continue
    }
    if {$size > $best_size} {
        set best $cell
        set best_size $size
    }
}
if {$best eq ""} {
    puts "Error: no BUFx* cell in the libraries"
    exit 1
}
puts [format "ckdiv_buffer = %s" $best]
puts [format "ckdiv_buffer_effort = %.1f" [expr {$sum / $cap($best,A)}]]
puts [format "ckdiv_load_ff = %.4f" $cap($best,A)]
