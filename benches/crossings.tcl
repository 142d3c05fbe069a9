#!/usr/bin/env tclsh
# Block benches at the crossings
#
# tclsh benches/crossings.tcl ?--blocks "inbuf seg ..."? ?--crossings "slow_cold ..."?
#     ?--out DIR? ?--doc FILE? ?--strict?
#
# A bench that cannot run (no deck, no ngspice, a crash of ngrun.py) exits 2 after the tables
# are written; a bench that runs and fails is a miss. --strict exits 1 on any miss.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set python python3
if {[info exists ::env(PYTHON)] && $::env(PYTHON) ne ""} {
    set python $::env(PYTHON)
}
set maxJobs 2
set allBlocks {inbuf seg bbpd div8 obuf refdet}
set cells {lq_inbuf lq_seg lq_tdc lq_bbpd lq_div8 lq_obuf lq_refdet lq_core}

# Budgets: {figure test limit unit why}. Tests: le, ge, abs_le, eq, in (limit = {lo hi}).
# Half a ck period at 4.4 GHz is 113.6 ps; three ck periods are 681.8 ps.
set budget(inbuf) {
    {duty_err_max le 0.5 % "duty error"}
    {skew_rise_ps le 0.3 ps "replica skew, rise"}
    {skew_fall_ps le 0.3 ps "replica skew, fall"}
}
set budget(seg_tune_c0f0) {
    {d_ps le 56.8 ps "shortest delay d(C0, f0), quarter at 4.4 GHz"}
}
set budget(seg_tune_c7f63) {
    {d_ps ge 69.4 ps "longest delay d(C7, f63), quarter at 3.6 GHz"}
}
set budget(seg_latch) {
    {landed eq 1 "" "the new code lands in its window"}
    {latch_edge_ps le 46.8 ps "latch path to the nodes the next edge sees, T/4 - 10 ps at 4.4 GHz"}
    {slack_el2_ps ge 0 ps "element 2 settles before the input's fall reaches it"}
    {slack_turn2_ps ge 0 ps "turn input settles before the next rise reaches element 2"}
    {slack_a_ps ge 0 ps "fine lines on a settle before the edge"}
    {slack_r1_ps ge 0 ps "fine lines on r1 settle before the edge"}
    {min_high_ps ge 100 ps "least out high time through the step"}
    {min_low_ps ge 100 ps "least out low time through the step"}
}
set budget(bbpd) {
    {offset_ps abs_le 2 ps "offset"}
    {resolve_ps le 681.8 ps "resolves within 3 ck periods"}
    {q_m5 eq 1 "" "decision at -5 ps"}
    {q_p5 eq 0 "" "decision at +5 ps"}
}
set budget(div8) {
    {ratio_4g4 eq 8 "" "divides by 8 at 4.4 GHz"}
    {ratio_3g6 eq 8 "" "divides by 8 at 3.6 GHz"}
    {bad_starts eq 0 "" "no illegal state"}
    {strobe_falls_4g4 eq 1 "" "strobe marks one ck edge, 4.4 GHz"}
    {strobe_falls_3g6 eq 1 "" "strobe marks one ck edge, 3.6 GHz"}
    {ld_lead_ps_4g4 ge 0 ps "ld falls before ck_div rises"}
    {div_delay_ps_4g4 le 113.6 ps "ck_div moves before the next ck rise (lq_bbpd recapture)"}
}
set budget(obuf) {
    {rise1090_ps le 20 ps "rise 10-90 % into 10 fF"}
    {fall1090_ps le 20 ps "fall 10-90 % into 10 fF"}
    {runts eq 0 "" "no runt while oe toggles"}
    {fine_runts eq 0 "" "no runt, oe across the latch closing"}
    {meta_runts eq 0 "" "no runt, oe at the capture boundary"}
    {min_high_ps ge 100 ps "least high time while oe toggles"}
    {fine_min_high_ps ge 100 ps "least high time, oe across the latch closing"}
    {meta_min_high_ps ge 100 ps "least high time, oe at the capture boundary"}
}
set budget(refdet) {
    {false_sets eq 0 "" "no false set at 3.6 GHz"}
    {set_low_ns in {0.5 10} ns "sets after 0.5 to 10 ns, stopped low"}
    {set_high_ns in {0.5 10} ns "sets after 0.5 to 10 ns, stopped high"}
    {rst_lost le 0.1 "" "ref_lost low in reset (fraction of vdd)"}
}

# Figures printed beside the judged ones
set shown(inbuf) {rise_ps fall_ps}
set shown(seg_tune_c0f0) {d_rise d_fall}
set shown(seg_tune_c7f63) {d_rise d_fall}
set shown(seg_latch) {latch_path_ps window_ps step_ps pulse_excess_ps}
set shown(bbpd) {hyst_ps}
set shown(div8) {duty_pct_4g4 strobe_index_4g4}
set shown(obuf) {}
set shown(refdet) {clear_low_ns clear_high_ns run_peak_mv}

# ---------------------------------------------------------------- arguments

proc usage {message} {
    puts stderr "crossings: $message"
    exit 2
}

set blocks $allBlocks
set crossingNames {}
set out build/crossings
set doc ""
set strict 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set option [lindex $argv $i]
    switch -- $option {
        --blocks    { set blocks [lindex $argv [incr i]] }
        --crossings { set crossingNames [lindex $argv [incr i]] }
        --out       { set out [lindex $argv [incr i]] }
        --doc       { set doc [lindex $argv [incr i]] }
        --strict    { set strict 1 }
        default     { usage "unknown option $option" }
    }
}
if {[string trim $blocks] eq ""} {
    set blocks $allBlocks
}
foreach block $blocks {
    if {$block ni $allBlocks} {
        usage "no block $block (blocks: $allBlocks; lq_tdc has no bench)"
    }
}

# ---------------------------------------------------------------- the crossings, from ngrun.py

if {[catch {exec $python -m benches.ngrun --list-crossings} listing]} {
    usage "benches.ngrun --list-crossings failed: $listing"
}
set known {}
foreach line [split $listing \n] {
    if {[llength $line] != 7} {
        usage "unparsed line from benches.ngrun --list-crossings: $line"
    }
    lassign $line name process vdd temp rmul cmul cwire
    lappend known $name
    set crossing($name) [dict create process $process vdd $vdd temp $temp rmul $rmul cmul $cmul cwire $cwire]
}
if {[llength $known] == 0} {
    usage "ngrun.py lists no crossing"
}
if {[string trim $crossingNames] eq ""} {
    set crossingNames $known
}
foreach name $crossingNames {
    if {$name ni $known} {
        usage "no crossing $name (known: $known)"
    }
}

# ---------------------------------------------------------------- the runs

# Return {key deck tag params} for each run of a block at a crossing. The segment runs at
# 3 GHz where the process is slow: a delay over about 0.88 T pairs with the wrong input edge.
proc runsOf {block name} {
    global crossing
    if {$block ne "seg"} {
        return [list [list $block benches/bench_$block.sp "" {}]]
    }
    set fin 4e9
    if {[dict get $crossing($name) process] eq "ss"} {
        set fin 3e9
    }
    return [list \
        [list seg_tune_c0f0 benches/seg_tune.sp _c0f0 [list ccode=0 fcode=0 fin=$fin]] \
        [list seg_tune_c7f63 benches/seg_tune.sp _c7f63 [list ccode=7 fcode=63 fin=$fin]] \
        [list seg_latch benches/seg_latch.sp "" {}]]
}

set queue {}
foreach block $blocks {
    foreach name $crossingNames {
        foreach run [runsOf $block $name] {
            lassign $run key deck tag params
            if {![file exists $deck]} {
                usage "no deck $deck"
            }
            lappend queue [dict create block $block key $key deck $deck tag $tag params $params \
                crossing $name order [llength $queue]]
        }
    }
}

# Return {cell hash} of every cell that ngrun.py includes
proc cellHashes {} {
    global cells
    set hashes {}
    foreach cell $cells {
        if {[catch {exec git hash-object cells/$cell.sp} hash]} {
            usage "git hash-object cells/$cell.sp failed: $hash"
        }
        lappend hashes [list $cell $hash]
    }
    return $hashes
}

file mkdir $out
set hashes [cellHashes]
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set total [llength $queue]
set running 0
set finished 0
set started [clock seconds]

# Start the next queued run, with its output read through a pipe
proc startNext {} {
    global queue running python out
    if {[llength $queue] == 0} {
        return
    }
    set run [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set command [list $python -m benches.ngrun [dict get $run deck] --crossing [dict get $run crossing]]
    if {[dict get $run tag] ne ""} {
        lappend command --tag [dict get $run tag]
    }
    foreach p [dict get $run params] {
        lappend command --param $p
    }
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    dict set run start [clock milliseconds]
    dict set run text ""
    set ::job($pipe) $run
    incr running
    puts "start  [dict get $run key] at [dict get $run crossing]"
    flush stdout
    fileevent $pipe readable [list readRun $pipe]
}

# Gather a run's output; at its end, keep the run and start the next
proc readRun {pipe} {
    global job running finished total results
    dict append job($pipe) text [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
        }
    }
    set run $job($pipe)
    unset job($pipe)
    dict set run status $status
    dict set run seconds [expr {([clock milliseconds] - [dict get $run start]) / 1000.0}]
    lappend results $run
    incr running -1
    incr finished
    puts [format "done   %s at %s (%d/%d, %.0f s%s)" [dict get $run key] [dict get $run crossing] \
        $finished $total [dict get $run seconds] [expr {$status == 0 ? "" : ", exit $status"}]]
    flush stdout
    startNext
    if {$running == 0} {
        set ::allDone 1
    }
}

set results {}
if {$total > 0} {
    for {set k 0} {$k < $maxJobs} {incr k} {
        startNext
    }
    vwait allDone
}

# ---------------------------------------------------------------- judging

# Parse "name = value" lines into a dict of value lists (a deck may print a name more than once)
proc figuresOf {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# Return 1 when value meets the test
proc meets {value test limit} {
    switch -- $test {
        le     { return [expr {$value <= $limit}] }
        ge     { return [expr {$value >= $limit}] }
        abs_le { return [expr {abs($value) <= $limit}] }
        eq     { return [expr {abs($value - $limit) < 1e-6}] }
        in     { return [expr {$value >= [lindex $limit 0] && $value <= [lindex $limit 1]}] }
    }
    error "unknown test $test"
}

proc budgetText {test limit unit} {
    set u [expr {$unit eq "" ? "" : " $unit"}]
    switch -- $test {
        le     { return "<= $limit$u" }
        ge     { return ">= $limit$u" }
        abs_le { return "within +-$limit$u" }
        eq     { return "= $limit" }
        in     { return "[lindex $limit 0] to [lindex $limit 1]$u" }
    }
}

proc number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

# The reason a finished run has no figures: a bench failure (a miss), or "" when it ran
proc benchFailure {run} {
    set text [dict get $run text]
    if {[dict get $run status] == 0} {
        return ""
    }
    foreach pattern {{ngspice failed: [^\n]*} {measure failed: [^\n]*} {ngspice ran no analysis}
                     {ngspice exit code [^\n]*}} {
        if {[regexp $pattern $text found]} {
            return $found
        }
    }
    return "cannot run"
}

set cannotRun {}
set misses 0
set rows {}
foreach run [lsort -command {apply {{a b} {
    expr {[dict get $a order] - [dict get $b order]}
}}} $results] {
    set key [dict get $run key]
    set name [dict get $run crossing]
    set failure [benchFailure $run]
    set figures [figuresOf [dict get $run text]]
    set shownText {}
    set budgetTexts {}
    set missed {}

    # folder of the run, for the log
    set stem [file rootname [file tail [dict get $run deck]]]
    set folder "build/crossings/$stem[dict get $run tag]-$name"

    if {$failure eq "cannot run"} {
        lappend cannotRun "$key at $name: [string trim [dict get $run text]]"
        set failure "cannot run: [lindex [split [string trim [dict get $run text]] \n] end]"
    }

    # rise/fall mean of a segment delay, with both edges inside the period
    if {$failure eq "" && [string match seg_tune* $key]} {
        if {[dict exists $figures d_rise] && [dict exists $figures d_fall]} {
            regexp {fin=(\S+)} [dict get $run params] -> fin
            set dr [expr {[lindex [dict get $figures d_rise] end] * 1.0}]
            set df [expr {[lindex [dict get $figures d_fall] end] * 1.0}]
            set period [expr {1e12 / $fin}]
            if {$dr <= 0 || $df <= 0 || $dr >= 0.88 * $period || $df >= 0.88 * $period} {
                set failure [format "a delay outside (0, 0.88 T) at %g GHz: edges paired across a period" [expr {$fin / 1e9}]]
            } else {
                dict set figures d_ps [list [expr {($dr + $df) / 2}]]
            }
        }
    }

    foreach item $budget($key) {
        lassign $item figure test limit unit why
        lappend budgetTexts "$figure [budgetText $test $limit $unit]"
        if {$failure ne ""} {
            continue
        }
        if {![dict exists $figures $figure]} {
            lappend shownText "$figure not printed"
            lappend missed $figure
            continue
        }
        set values [dict get $figures $figure]
        lappend shownText "$figure = [join [lmap value $values {number $value}] /]"
        foreach value $values {
            if {![meets $value $test $limit]} {
                lappend missed $figure
                break
            }
        }
    }
    if {$failure eq ""} {
        foreach figure $shown($key) {
            if {[dict exists $figures $figure]} {
                lappend shownText "($figure = [join [lmap value [dict get $figures $figure] {number $value}] /])"
            }
        }
    }
    if {[string match "cannot run*" $failure]} {
        set verdict "cannot run"
        set shownText [list $failure]
    } elseif {$failure ne ""} {
        set verdict "missed: bench failed"
        set shownText [list $failure]
    } elseif {[llength $missed]} {
        set verdict "missed: [join $missed {, }]"
    } else {
        set verdict met
    }
    if {$verdict ne "met"} {
        incr misses
    }
    set benchText [file tail [dict get $run deck]]
    if {[llength [dict get $run params]]} {
        append benchText " [join [dict get $run params] { }]"
    }
    lappend rows [list lq_[dict get $run block] $benchText $name [join $shownText ", "] \
        [join $budgetTexts ", "] $verdict [dict get $run seconds] $folder $figures]
}

# ---------------------------------------------------------------- the tables

# a cell that changed during the run leaves runs of two versions
set changed {}
foreach before $hashes after [cellHashes] {
    if {[lindex $before 1] ne [lindex $after 1]} {
        lappend changed [lindex $before 0]
    }
}
if {[llength $changed]} {
    lappend cannotRun "every bench: cells/ changed during the run ([join $changed {, }])"
}
set wallMinutes [expr {([clock seconds] - $started) / 60.0}]
set runMinutes 0.0
foreach row $rows {
    set runMinutes [expr {$runMinutes + [lindex $row 6] / 60.0}]
}

proc tableText {rows} {
    set text "| block | bench | crossing | figures | budget | result |\n|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row block bench name shownText budgetText verdict seconds folder
        set shownText [string map {| ; \n " "} $shownText]
        append text "| $block | $bench | $name | $shownText | $budgetText | $verdict |\n"
    }
    return $text
}

proc crossingsText {names} {
    global crossing
    set text "| crossing | process | vdd | temp | rmul, cmul | cwire |\n|---|---|---|---|---|---|\n"
    foreach name $names {
        set c $crossing($name)
        append text [format "| %s | %s | %s V | %s C | %s, %s | %g fF |\n" $name \
            [dict get $c process] [dict get $c vdd] [dict get $c temp] [dict get $c rmul] \
            [dict get $c cmul] [expr {[dict get $c cwire] * 1e15}]]
    }
    return $text
}

# The command benches' runs at the crossings are recorded by hand at the end of the page.
# Keep that section when the page is written again.
set keptHeading "## Command benches at the crossings"

proc keptSection {doc} {
    global keptHeading
    if {![file exists $doc]} {
        return ""
    }
    set handle [open $doc r]
    set old [read $handle]
    close $handle
    set at [string first "\n$keptHeading\n" $old]
    if {$at < 0} {
        return ""
    }
    return [string range $old $at end]
}

proc hashText {hashes} {
    set text "| cell | git hash-object |\n|---|---|\n"
    foreach item $hashes {
        append text "| [lindex $item 0] | [lindex $item 1] |\n"
    }
    return $text
}

set generated "Generated by benches/crossings.tcl (`make crossings`) from a run started $date;\
do not edit by hand above \"$keptHeading\"."
set summary [format "%d runs, %d met, %d missed; %.1f minutes of wall time, %.1f ngspice-minutes (%d at once)." \
    [llength $rows] [expr {[llength $rows] - $misses}] $misses $wallMinutes $runMinutes $maxJobs]
set tdcRow "| lq_tdc | none | every | not run | taps where T can fall, <= one coarse step apart\
| not run: lq_tdc has no bench of its own yet |\n"
set changedText ""
if {[llength $changed]} {
    set changedText "Cells changed during this run ([join $changed {, }]): its runs mix two versions.\n\n"
}

# Return the misses as a bullet list
proc missText {rows} {
    set text ""
    foreach row $rows {
        lassign $row block bench name shownText budgetText verdict
        if {$verdict ne "met"} {
            append text "- $block, $bench, $name: $verdict ([string map {| ; \n " "} $shownText]).\n"
        }
    }
    return $text
}

# build table with every printed figure
set text "# Block benches at the crossings\n\n$generated\n\n${changedText}Blocks: $blocks. $summary\n\n"
append text [crossingsText $crossingNames]
append text "\n[tableText $rows]\n## Every printed figure\n\n"
foreach row $rows {
    lassign $row block bench name shownText budgetText verdict seconds folder figures
    append text [format "### %s, %s, %s (%.0f s, %s)\n\n" $block $bench $name $seconds $folder]
    dict for {figure values} $figures {
        foreach value $values {
            append text "    $figure = $value\n"
        }
    }
    append text "\n"
}
append text "## Cells\n\n[hashText $hashes]"
set handle [open [file join $out table.md] w]
puts -nonewline $handle $text
close $handle
puts "wrote [file join $out table.md]"

# the document, after a run of every block at every crossing
if {$doc eq "" && [lsort $blocks] eq [lsort $allBlocks] && [lsort $crossingNames] eq [lsort $known]} {
    set doc doc/crossings.md
}
if {$doc ne "" && [llength $changed] == 0} {
    set text "# Block benches at the crossings\n\n$generated\n\n"
    append text "The three signoff corners put slow transistors with slow passives at the low supply\
and heat, and fast ones at the other ends. Before the corners count as closed, each block's\
shortest bench is run once at the crossings of those ranges that the corners leave out. The\
crossings are defined once, in `benches/ngrun.py`:\n\n"
    append text [crossingsText $crossingNames]
    append text "\nEvery figure is from a schematic (transistor) run with no mismatch. A figure\
is judged against the block's budget, or against the specification's row where the block feeds\
one; figures in parentheses are shown and not judged. A bench that fails counts as a miss.\
$summary\n\n"
    append text [tableText $rows]
    append text $tdcRow
    append text "\nThe segment's delays are rise/fall means from `seg_tune.sp`, run at 3 GHz\
where the process is slow (a delay over about 0.88 T would pair with the wrong input edge) and\
at 4 GHz otherwise. `seg_latch.sp` runs at 4.4 GHz through its default step, the plain\
hand-over C1 f63 -> C2 f20, and prints `landed` = 1 when every latch holds the new code.\n\n"
    set missList [missText $rows]
    if {$missList ne ""} {
        append text "## Misses\n\n$missList\n"
    }
    append text "## Rerunning\n\nYou can rerun the whole table with `make crossings`, or part\
of it with `make crossings BLOCKS=\"bbpd\" CROSSINGS=\"slow_cold\"`. A partial run writes\
`build/crossings/table.md` only, with every printed figure, and leaves this page as it is.\n\n"
    append text "## Cells run\n\n[hashText $hashes]"
    append text [keptSection $doc]
    set handle [open $doc w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $doc"
} elseif {$doc ne ""} {
    puts "cells changed during the run: $doc left as it is"
} else {
    puts "partial run: doc/crossings.md left as it is"
}

puts $summary
foreach row $rows {
    if {[lindex $row 5] ne "met"} {
        puts "MISS [lindex $row 0] [lindex $row 1] at [lindex $row 2]: [lindex $row 5]"
    }
}
if {[llength $cannotRun]} {
    foreach item $cannotRun {
        puts stderr "crossings: cannot run $item"
    }
    exit 2
}
if {$strict && $misses > 0} {
    exit 1
}
