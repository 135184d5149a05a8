#!/usr/bin/env tclsh
# LU.b script tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools lub.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set directory [file join [temporaryDirectory] lub_[pid]]
file mkdir $directory

# Write one GDS record
proc record {type data} {
    return [binary format Su [expr {4 + [string length $data]}]][binary format H4 $type]$data
}

# Pad a GDS string to an even length
proc gds_string {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# Encode a GDS eight-byte real (excess-64, base 16)
proc gds_real {value} {
    set exponent 64
    while {$value < 0.0625} {
        set value [expr {$value * 16}]
        incr exponent -1
    }
    while {$value >= 1} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    set mantissa [expr {entier(round($value * 2 ** 56))}]
    return [binary format c $exponent][string range [binary format W $mantissa] 1 end]
}

# Write a GDS of boxes {layer datatype x1 y1 x2 y2}, in um
proc write_gds {path boxes} {
    set dates [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [record 0002 [binary format S 600]]
    append data [record 0102 $dates] [record 0206 [gds_string test]]
    append data [record 0305 [gds_real 0.001][gds_real 1e-9]]
    append data [record 0502 $dates] [record 0606 [gds_string top]]
    foreach box $boxes {
        lassign $box layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [record 0800 ""] [record 0D02 [binary format S $layer]]
        append data [record 0E02 [binary format S $datatype]]
        append data [record 1003 [binary format I* $points]] [record 1100 ""]
    }
    append data [record 0700 ""] [record 0400 ""]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Run the script, returning its exit status and output
proc lub {path} {
    global python script
    set status 0
    if {[catch {exec $python $script $path 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

# Read a figure from the output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return missing
    }
    return $value
}

# Describe the layouts: a 1 um tie at the origin and N+ strips to its right
set tie {{1 0 0 0 1 1} {14 0 -0.5 -0.5 1.5 1.5}}
proc strip {x1 x2 {y 0}} {
    return [list [list 1 0 $x1 $y $x2 [expr {$y + 1}]] [list 7 0 [expr {$x1 - 0.5}] [expr {$y - 0.5}] \
        [expr {$x2 + 0.5}] [expr {$y + 1.5}]]]
}

test lub-1.1 {a strip whose far end is 19 um from the tie passes} -body {
    lassign [lub [write_gds $directory/near.gds [concat $tie [strip 3 20]]]] status output
    list $status [figure $output worst_um] [figure $output beyond]
} -result {0 19.000 0}

test lub-1.2 {a strip whose near end is close but far end is 21 um away fails} -body {
    lassign [lub [write_gds $directory/far.gds [concat $tie [strip 3 22]]]] status output
    list $status [figure $output worst_um] [figure $output beyond]
} -result {0 21.000 1}

test lub-1.3 {the worst area is found when it comes first} -body {
    set boxes [concat [strip 3 22 4] $tie [strip 3 6]]
    lassign [lub [write_gds $directory/first.gds $boxes]] status output
    list $status [figure $output worst_um] [figure $output beyond]
} -match regexp -result {^0 21\.\d+ 1$}

test lub-1.4 {the worst area is found when it comes last} -body {
    set boxes [concat $tie [strip 3 6] [strip 3 22 4]]
    lassign [lub [write_gds $directory/last.gds $boxes]] status output
    list $status [figure $output worst_um] [figure $output beyond]
} -match regexp -result {^0 21\.\d+ 1$}

test lub-1.5 {Activ with no implant counts as N+} -body {
    set boxes [concat $tie {{1 0 3 0 22 1}}]
    lassign [lub [write_gds $directory/bare.gds $boxes]] status output
    list $status [figure $output worst_um] [figure $output beyond]
} -result {0 21.000 1}

test lub-1.6 {N+ inside NWell is left out} -body {
    set boxes [concat $tie [strip 3 6] [strip 30 40] {{31 0 28 -2 42 3}}]
    lassign [lub [write_gds $directory/well.gds $boxes]] status output
    list $status [figure $output worst_um] [figure $output beyond]
} -result {0 5.000 0}

test lub-2.1 {a missing GDS fails} -body {
    lassign [lub $directory/missing.gds] status output
    list [expr {$status != 0}] [figure $output beyond]
} -result {1 missing}

test lub-2.2 {a garbled GDS fails} -body {
    set channel [open [write_gds $directory/whole.gds [concat $tie [strip 3 22]]] rb]
    set data [read $channel]
    close $channel
    set channel [open $directory/garbled.gds wb]
    puts -nonewline $channel [string range $data 0 60]
    close $channel
    lassign [lub $directory/garbled.gds] status output
    list [expr {$status != 0}] [figure $output beyond]
} -result {1 missing}

test lub-2.3 {a layout with no N+ area fails} -body {
    lassign [lub [write_gds $directory/empty.gds $tie]] status output
    list [expr {$status != 0}] [figure $output beyond]
} -result {1 missing}

file delete -force $directory
cleanupTests
