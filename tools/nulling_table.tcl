#!/usr/bin/env tclsh
# Nulling comparison table

proc fail {message} {
    puts stderr "nulling_table: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh tools/nulling_table.tcl FOLDER"
}
set top [lindex $argv 0]
set corners {tt ss ss_cold ff ff_hot}
set designs {tracking fixed}

# Read one printed figure from a run's log
proc figure {path name} {
    if {![file exists $path]} {
        fail "no log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "$path prints no $name"
    }
    return $value
}

# Collect the figures of both OTAs at each corner
# The product's zero comes from ota_op and the fixed resistor's from fixed_zero.
foreach design $designs {
    set zero_bench [expr {$design eq "tracking" ? "ota_op" : "fixed_zero"}]
    puts "nulling_table: reading $top/$design"
    foreach corner $corners {
        set zero($design,$corner) [figure $top/$design/zero/spec/$zero_bench/$corner/run.log \
            zero_over_ugf]
        set margin($design,$corner) [figure $top/$design/loop/spec/loop/${corner}_gain_1.0/run.log \
            pm_dm_deg]
        set settling($design,$corner) \
            [figure $top/$design/settle/spec/settle/${corner}_gain_8.0/run.log ts_ns]
    }
}

# Print each corner, then the spread of each column
set layout "%-9s %10s %10s %10s %10s %10s %10s"
puts [format $layout "" "zero/ugf" "" "PM g1" "" "ts g8" ""]
puts [format $layout corner tracking fixed tracking fixed tracking fixed]
foreach corner $corners {
    set cells [list $corner]
    foreach table {zero margin settling} digits {2 1 1} {
        foreach design $designs {
            lappend cells [format "%.${digits}f" [set ${table}($design,$corner)]]
        }
    }
    puts [format $layout {*}$cells]
}
set cells [list spread]
foreach table {zero margin settling} digits {2 1 1} {
    foreach design $designs {
        set values {}
        foreach corner $corners {
            lappend values [set ${table}($design,$corner)]
        }
        set values [lsort -real $values]
        lappend cells [format "%.${digits}f" [expr {[lindex $values end] - [lindex $values 0]}]]
    }
}
puts [format $layout {*}$cells]
