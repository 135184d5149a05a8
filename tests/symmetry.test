#!/usr/bin/env tclsh
# Symmetry script tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools symmetry.tcl]
set case [file join $root tests cases symmetry.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] symmetry-test-[pid]]
file mkdir $scratch

# Run the script, returning its exit status and output
proc symmetry {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

# Read the figure from the output
proc figure {output} {
    if {![regexp -line {^worst_ff = (\S+)$} $output -> value]} {
        return missing
    }
    return $value
}

# Write a netlist of one subcircuit around the given lines
proc write_case {name lines} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "* $name"
    puts $channel ".subckt halves outp outn ccp ccn vss vbr"
    puts $channel [join $lines \n]
    puts $channel ".ends halves"
    close $channel
    return $path
}

# Run one written case with the two pairs of the case file
proc run_case {name lines} {
    lassign [symmetry [write_case $name $lines] --pair outp outn --pair ccp ccn] status output
    list $status [figure $output]
}

# Couplings that every written case holds, balanced
set balanced {"C90 outp vss 1f" "C91 outn vss 1f" "C92 ccp vss 1f" "C93 ccn vss 1f"}

test symmetry-1.1 {the case file gives its known worst pair and figure} -body {
    lassign [symmetry $case --pair outp outn --pair ccp ccn] status output
    list $status [figure $output] \
        [regexp {worst ccn-outp 2.500 fF against ccp-outn 1.200 fF, 1.300 fF apart} $output]
} -result {0 1.300 1}

test symmetry-1.2 {a larger capacitance on the left half is found} -body {
    run_case left.spice [concat $balanced {"C0 outp vbr 5f" "C1 outn vbr 3f"}]
} -result {0 2.000}

test symmetry-1.3 {a larger capacitance on the right half is found} -body {
    run_case right.spice [concat $balanced {"C0 outp vbr 3f" "C1 outn vbr 5f"}]
} -result {0 2.000}

test symmetry-1.4 {a coupling to the other half is compared with its mirror, either way larger} -body {
    list [run_case cross_left.spice [concat $balanced {"C0 ccn outp 4f" "C1 ccp outn 1f"}]] \
        [run_case cross_right.spice [concat $balanced {"C0 ccn outp 1f" "C1 ccp outn 4f"}]]
} -result {{0 3.000} {0 3.000}}

test symmetry-1.5 {a coupling without a mirror image counts against zero} -body {
    run_case alone.spice [concat $balanced {"C0 outn vbr 0.7f"}]
} -result {0 0.700}

test symmetry-1.6 {couplings that are their own mirror image are left out} -body {
    run_case own.spice [concat $balanced {"C0 ccp ccn 50f" "C1 outp outn 40f" "C2 vss vbr 9f"}]
} -result {0 0.000}

test symmetry-1.7 {capacitors between the same two nets add up, in either order} -body {
    run_case parallel.spice [concat $balanced {"C0 outp vbr 1f" "C1 vbr outp 2f" "C2 outn vbr 3f"}]
} -result {0 0.000}

test symmetry-1.8 {one subcircuit of several is chosen by name, and none without a name} -body {
    set path [file join $scratch several.spice]
    set channel [open $path w]
    puts $channel [join {
        ".subckt other outp outn ccp ccn" "C0 outp outn 1f" ".ends other"
        ".subckt halves outp outn ccp ccn vss" "C0 outp vss 2f" "C1 outn vss 1.5f"
        "C2 ccp vss 1f" "C3 ccn vss 1f" ".ends halves"} \n]
    close $channel
    lassign [symmetry $path --cell halves --pair outp outn --pair ccp ccn] status output
    lassign [symmetry $path --pair outp outn --pair ccp ccn] other_status other_output
    list $status [figure $output] [expr {$other_status != 0}] [figure $other_output]
} -result {0 0.500 1 missing}

test symmetry-2.1 {a missing netlist fails} -body {
    lassign [symmetry [file join $scratch nothing.spice]] status output
    list [expr {$status != 0}] [figure $output] [string match "*cannot read*" $output]
} -result {1 missing 1}

test symmetry-2.2 {a capacitor value that is not a number fails} -body {
    lassign [symmetry [write_case garbled.spice [concat $balanced {"C0 outp vbr 1.0x"}]] \
        --pair outp outn --pair ccp ccn] status output
    list [expr {$status != 0}] [figure $output] [string match "*cannot read the value '1.0x'*" $output]
} -result {1 missing 1}

test symmetry-2.3 {a capacitor line without its value fails} -body {
    lassign [symmetry [write_case short_line.spice [concat $balanced {"C0 outp vbr"}]] \
        --pair outp outn --pair ccp ccn] status output
    list [expr {$status != 0}] [figure $output]
} -result {1 missing}

test symmetry-2.4 {a netlist cut short inside its subcircuit fails} -body {
    set channel [open $case]
    set lines [split [read $channel] \n]
    close $channel
    set path [file join $scratch cut.spice]
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 6] \n]
    close $channel
    lassign [symmetry $path --pair outp outn --pair ccp ccn] status output
    list [expr {$status != 0}] [figure $output] [string match "*cut short*" $output]
} -result {1 missing 1}

test symmetry-2.5 {a pair whose nets are absent fails} -body {
    lassign [symmetry $case] status output
    list [expr {$status != 0}] [figure $output] [string match "*no capacitor on dn, dp, inn, inp,*" $output]
} -result {1 missing 1}

test symmetry-2.6 {a netlist without capacitors fails} -body {
    lassign [symmetry [write_case empty.spice {"X0 outp ccp cap_cmim w=10u l=10u"}] \
        --pair outp outn --pair ccp ccn] status output
    list [expr {$status != 0}] [figure $output]
} -result {1 missing}

file delete -force $scratch
cleanupTests
