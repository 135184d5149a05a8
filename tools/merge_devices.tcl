# Merge the parallel fingers of each MOS device in an extracted netlist
#
#   tclsh tools/merge_devices.tcl IN.spice OUT.spice
#
# Magic writes every finger of a drawn transistor as a device of its own, so the extracted OTA holds
# 185 MOS instances where its schematic holds 22, and ngspice evaluates each of them at every time
# step. Fingers whose drain and source (either way round), gate, bulk, model, w and l are the same
# are one device drawn in N pieces: they are written as one instance with m = N. The kit's model
# multiplies current and charge by m, so the sum is exact, and it draws mismatch with a sigma over
# sqrt(m w l), the whole device's area. Drain and source areas and perimeters are the fingers'
# means, so that m times each is their sum; a finger written source-first has its own swapped.
# A device with all four pins on one net (a shorted dummy) carries no current and is dropped.
# Every other line is kept as it is. A MOS line that cannot be read stops the script.

proc fail {message} {
    puts stderr "merge_devices: $message"
    exit 1
}

# A SPICE number with an optional scale suffix, in plain units
proc spice_number {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9}
    set lower [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $lower -> value suffix]} {
        fail "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

# Joined lines: a line that starts with + continues the one before
proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The merged lines of one subcircuit's MOS groups, in the order of each group's first finger
proc write_groups {groups order} {
    set lines {}
    foreach key $order {
        set group [dict get $groups $key]
        lassign $key model drain gate source bulk fixed
        set count [dict get $group m]
        set areas {}
        foreach name {ad pd as ps} {
            lappend areas "$name=[format %.6g [expr {[dict get $group $name] / $count}]]"
        }
        lappend lines "[dict get $group name] $drain $gate $source $bulk $model [join $areas] $fixed m=$count"
    }
    return $lines
}

if {[llength $argv] != 2} {
    fail "usage: tclsh tools/merge_devices.tcl IN.spice OUT.spice"
}
lassign $argv in_path out_path
if {[catch {open $in_path} in]} {
    fail "cannot read $in_path"
}
set text [read $in]
close $in

set out {}
set inside 0
set fingers 0
set devices 0
set dummies 0
foreach line [logical_lines $text] {
    if {[regexp -nocase {^\.subckt\s} $line]} {
        if {$inside} {
            fail "a .subckt inside a .subckt: $line"
        }
        set inside 1
        set groups [dict create]
        set order {}
        lappend out $line
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
        if {!$inside} {
            fail ".ends outside a .subckt"
        }
        lappend out {*}[write_groups $groups $order]
        incr devices [llength $order]
        set inside 0
        lappend out $line
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set model [string tolower [lindex $words 5]]
    if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
        lappend out $line
        continue
    }
    if {!$inside} {
        fail "a transistor outside a .subckt: $line"
    }
    lassign $words name drain gate source bulk
    set params [dict create ad 0 as 0 pd 0 ps 0 m 1]
    set fixed {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            fail "cannot read parameter '$word' in: $line"
        }
        set key [string tolower $key]
        if {$key in {ad as pd ps m}} {
            dict set params $key [spice_number $value]
        } else {
            lappend fixed "$key=$value"
        }
    }
    incr fingers
    if {$drain eq $gate && $drain eq $source && $drain eq $bulk} {
        incr dummies
        continue
    }
    set m [dict get $params m]
    if {$m != round($m) || $m < 1} {
        fail "m is not a whole number in: $line"
    }
    set ad [dict get $params ad]
    set as [dict get $params as]
    set pd [dict get $params pd]
    set ps [dict get $params ps]
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
    }
    set key [list $model $drain $gate $source $bulk [join [lsort $fixed]]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name $name m 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        lappend order $key
    }
    set group [dict get $groups $key]
    dict set group m [expr {[dict get $group m] + int($m)}]
    foreach area {ad as pd ps} {
        dict set group $area [expr {[dict get $group $area] + $m * [set $area]}]
    }
    dict set groups $key $group
}
if {$inside} {
    fail "the last .subckt has no .ends"
}
if {$fingers == 0} {
    fail "no transistor in $in_path"
}

set header "* Generated by tools/merge_devices.tcl from $in_path: $fingers MOS fingers written as\
    $devices devices, $dummies shorted dummies dropped"
if {[catch {open $out_path w} file]} {
    fail "cannot write $out_path"
}
puts $file $header
puts $file [join $out \n]
close $file
puts "merge_devices: $out_path: $fingers fingers as $devices devices, $dummies dummies dropped"
