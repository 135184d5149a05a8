# Tests of the leaf schematics against reference netlists

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk_root ihp-sg13g2 libs.tech]
set setup [file join $kit netgen ihp-sg13g2_setup.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    schematic-test-[pid]]
file mkdir $scratch [file join $scratch home .xschem]

# Netlist a sheet with xschem, as the Makefile does
# xschem gets its own home folder, because it stops where ~/.xschem is missing.
proc netlist {cell} {
    global root kit scratch
    set target [file join $scratch $cell.spice]
    file delete $target
    puts "netlisting xschem/$cell.sch"
    exec env HOME=[file join $scratch home] xschem -n -s -q -x \
        --rcfile [file join $kit xschem xschemrc] \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $scratch [file join $root xschem $cell.sch] 2>@1
    if {![file exists $target] || [file size $target] == 0} {
        error "xschem wrote no netlist for $cell"
    }
    return $target
}

# Read a netlist's port line and its devices, one sorted line each without the nets
proc devices {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set ports ""
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set ports $words
        } elseif {[string match {[XxCc]*} [lindex $words 0]]} {
            set first [lsearch -regexp $words {=}]
            set model [lindex $words [expr {$first - 1}]]
            lappend devices [concat [lindex $words 0] $model [lrange $words $first end]]
        }
    }
    return [list $ports [lsort $devices]]
}

# Compare a netlist with a reference
# netgen proves the circuits equal. It merges parallel devices, so names and sizes are also
# compared line by line, and the port order, which the symbol's pins follow.
proc compare {cell netlist reference} {
    global setup scratch
    set report [file join $scratch $cell.out]
    set source [file join [file tail [file dirname $reference]] [file tail $reference]]
    puts "netgen lvs $cell: [file tail $netlist] against $source"
    set log [exec netgen -batch lvs "$netlist $cell" "$reference $cell" $setup $report 2>@1]
    set final [lindex [regexp -inline {Final result:\s*([^\n]*)} $log] 1]
    if {$final ne "Circuits match uniquely."} {
        return "netgen: [expr {$final eq "" ? "no final result" : $final}]"
    }
    if {[string match "*Property errors were found*" $log]} {
        return "netgen: property errors"
    }
    lassign [devices $netlist] ports found
    lassign [devices $reference] reference_ports expected
    if {$ports ne $reference_ports} {
        return "ports: $ports"
    }
    foreach line $found {
        if {$line ni $expected} {
            return "device: $line"
        }
    }
    if {[llength $found] != [llength $expected]} {
        return "devices: [llength $found] of [llength $expected]"
    }
    return match
}

# Compare each sheet with its reference
# Every sheet is held to its design netlist.
set references [dict create \
    ota [file join $root tests cases ota.spice] \
    bias [file join $root tests cases bias.spice] \
    cmfb [file join $root tests cases cmfb.spice] \
    sampler [file join $root tests cases sampler.spice]]
dict for {cell reference} $references {
    test $cell-matches "xschem/$cell.sch netlists to the circuit of [file tail $reference]" -body {
        compare $cell [netlist $cell] $reference
    } -result match
}

# Check that a wrong net is caught
# M22's drain is moved from pg to n13 in a copy of the bias reference.
test wrong-net-fails "a netlist with one drain on the wrong net does not match" -body {
    set reference [file join $root tests cases bias.spice]
    set channel [open $reference]
    set text [read $channel]
    close $channel
    set wrong [file join $scratch bias_wrong.spice]
    set channel [open $wrong w]
    puts -nonewline $channel [string map {"XM22 pg kick" "XM22 n13 kick"} $text]
    close $channel
    compare bias $wrong $reference
} -result "netgen: Netlists do not match."

# Check that a wrong finger count is caught
# netgen alone passes this one, because M15d is merged with its three parallel copies.
test wrong-fingers-fail "a netlist with a wrong finger count does not match" -body {
    set reference [file join $root tests cases bias.spice]
    set channel [open $reference]
    set text [read $channel]
    close $channel
    set wrong [file join $scratch bias_fingers.spice]
    set channel [open $wrong w]
    puts -nonewline $channel [string map {"XM15d pg n13 nrb vss sg13_lv_nmos w=5u l=1u ng=1"
        "XM15d pg n13 nrb vss sg13_lv_nmos w=5u l=1u ng=2"} $text]
    close $channel
    compare bias $wrong $reference
} -match glob -result "device: XM15d *"

file delete -force $scratch
cleanupTests
