# Tests of tools/open_loop.tcl

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools open_loop.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] open-loop-test-[pid]]
file mkdir $scratch

# Write a small pga subcircuit around one xota line
proc write_pga {name ota_line} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "* test top level"
    puts $channel ".subckt pga vdd vss inp inn outp outn vcm"
    puts $channel "xbias vdd vss vbp vbn vbr vbc vcmi vbo bias"
    puts $channel $ota_line
    puts $channel ".ends pga"
    close $channel
    return $path
}

# Run the script; return its exit status and the xota and param lines it wrote
proc open_loop {source} {
    global script scratch
    set target [file join $scratch out.spice]
    file delete $target
    set status [catch {exec [info nameofexecutable] $script $source $target 2>@1}]
    if {$status} {
        return [list 1]
    }
    set channel [open $target]
    set lines [split [read $channel] \n]
    close $channel
    return [list 0 [lsearch -inline -glob $lines xota*] [lsearch -inline -glob $lines .param*]]
}

test thirteen_words {an OTA without the CM pair opens its inputs and vcmfb only} -body {
    open_loop [write_pga a.spice "xota vdd vss sumn sump outp outn vcmfb vbp vbn vbr vbc ota"]
} -result {0 {xota vdd vss sumn_o sump_o outp outn vcmfb_o vbp vbn vbr vbc ota} {.param local_cm_loop=0}}

test eighteen_words {stage 1's outputs open on their gate side, not at their drains} -body {
    open_loop [write_pga b.spice "xota vdd vss sumn sump outp outn vcmfb vbp vbn vbr vbc vbo s1n s1p s1n s1p ota"]
} -result {0 {xota vdd vss sumn_o sump_o outp outn vcmfb_o vbp vbn vbr vbc vbo s1n s1p s1n_o s1p_o ota} {.param local_cm_loop=1}}

test seventeen_words {the OTA without vbo fails} -body {
    open_loop [write_pga f.spice "xota vdd vss sumn sump outp outn vcmfb vbp vbn vbr vbc s1n s1p s1n s1p ota"]
} -result {1}

test fifteen_words {the former CM sense and gate pair fails} -body {
    open_loop [write_pga c.spice "xota vdd vss sumn sump outp outn vcmfb vbp vbn vbr vbc cml cml ota"]
} -result {1}

test fourteen_words {a line with one extra port fails} -body {
    open_loop [write_pga e.spice "xota vdd vss sumn sump outp outn vcmfb vbp vbn vbr vbc cml ota"]
} -result {1}

test no_ota {a subcircuit without an xota line fails} -body {
    open_loop [write_pga d.spice "xamp vdd vss sumn sump outp outn ota"]
} -result {1}

test missing_file {a missing netlist fails} -body {
    open_loop [file join $scratch none.spice]
} -result {1}

file delete -force $scratch
cleanupTests
