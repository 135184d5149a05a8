#!/usr/bin/env tclsh
# Noise estimate by source class

proc fail {message} {
    puts stderr "noise_split: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh tools/noise_split.tcl ?-top N? ?FOLDER?"
}

# Source classes
# Channel noise (thermal and flicker) reaches the sample at the full noise gain at every frequency,
# because the stage has no correlated double sampling, so it counts from 500 Hz. The thermal noise
# of a device's series and substrate resistances and of the kit's resistors counts with it. Current
# noise into the summing nodes only builds up from reset to the end of p2, so it counts from 200 kHz.
# Gate current and junction noise elsewhere is white up to tens of MHz, where its band start makes
# no difference. The groups below are PSP (the MOS devices), JUNCAP (diodes), ngspice's own
# resistor (in the MIM capacitors), R3 (rppd and the other poly resistors) and the MOS varactor.
set source_class {
    idid channel
    igig channel
    ididedge channel
    flicker channel
    rgate channel
    rsource channel
    rdrain channel
    rbulk channel
    rjuns channel
    rjund channel
    rwell channel
    igs current
    igd current
    ibs current
    ibd current

    shot current

    thermal channel
    1overf channel

    {body thermal noise} channel
    {body 1/f noise} channel
    {end 1 resistance thermal noise} channel
    {end 2 resistance thermal noise} channel
    {end 1 parasitic shot noise} current
    {end 2 parasitic shot noise} current

    rgsal channel
    rgpv channel
    rend channel
    rsub channel
    rac channel
    igc current
    igov current
}

# Switches whose channel touches a summing node, directly or through a top plate
# Off in p2, such a switch leaks a current into the node that the reset clears, so all of its noise
# counts with the current noise. On, its thermal noise is white up to tens of MHz, and its part
# below 200 kHz is negligible.
set summing_switches {
    *.xsamp_p.xmnrs.*
    *.xsamp_n.xmnrs.*
    *.xsamp_p.xmne?.*
    *.xsamp_n.xmne?.*
    *.xsamp_p.xmnp?.*
    *.xsamp_n.xmnp?.*
}

# Classify one source of one device
proc class_of {device source} {
    global source_class summing_switches
    if {![dict exists $source_class $source]} {
        return ""
    }
    foreach pattern $summing_switches {
        if {[string match $pattern $device]} {
            return current
        }
    }
    return [dict get $source_class $source]
}

# Read one file of "name = value" lines, as ngspice's print writes them
proc read_values {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set values {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value] || [string match -nocase *n* $value]} {
            close $channel
            fail "$path line $line_number does not parse: '$line'"
        }
        lappend values $name [expr {double($value)}]
    }
    close $channel
    if {[llength $values] == 0} {
        fail "$path is empty"
    }
    return $values
}

# Split a summary into {device source value} entries and its total
# A device's own total (onoise_total_DEVICE) is left out, because for the kit's OSDI devices ngspice
# 45 writes a figure there that is not the sum of the device's sources. The sources are checked
# against the plot's total instead.
proc read_summary {path} {
    global source_class
    set total ""
    set names {}
    foreach {name value} [read_values $path] {
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[string match onoise_total_* $name]} {
            lappend names [string tolower [string range $name 13 end]] $value
        } elseif {$name ne "inoise_total" && ![string match inoise_total_* $name]} {
            fail "$path holds '$name', which is no noise summary entry"
        }
    }
    if {$total eq ""} {
        fail "$path has no onoise_total"
    }

    # Name each source by the longest known source name that ends it
    set entries {}
    set device_totals {}
    foreach {name value} $names {
        set found ""
        dict for {source class} $source_class {
            set suffix _$source
            if {[string length $name] > [string length $suffix]
                    && [string equal [string range $name end-[expr {[string length $suffix] - 1}] end] $suffix]
                    && [string length $source] > [string length $found]} {
                set found $source
            }
        }
        if {$found eq ""} {
            dict set device_totals $name $value
        } else {
            set device [string range $name 0 end-[expr {[string length $found] + 1}]]
            lappend entries [list $device $found $value]
        }
    }

    # Every other name must be a device's own total, with its sources beside it
    set devices {}
    foreach entry $entries {
        dict set devices [lindex $entry 0] 1
    }
    dict for {name value} $device_totals {
        if {![dict exists $devices $name]} {
            fail "$path: 'onoise_total_$name' has a source name that the classes do not know"
        }
    }

    # Check the entries against the total
    set sum 0.0
    foreach entry $entries {
        set sum [expr {$sum + [lindex $entry 2]**2}]
    }
    if {abs(sqrt($sum) - $total) > 1e-6*$total + 1e-15} {
        fail [format "%s: the sources add up to %.6g V, but onoise_total is %.6g V" $path [expr {sqrt($sum)}] $total]
    }
    puts [format "noise_split: %s holds %d sources of %d devices, %.6g V in all" \
        [file tail $path] [llength $entries] [dict size $devices] $total]
    return $entries
}

# Read the gain and the sampled term
proc read_terms {path} {
    set terms [dict create {*}[read_values $path]]
    foreach name {g vn_samp_uv} {
        if {![dict exists $terms $name]} {
            fail "$path has no $name"
        }
    }
    set gain [dict get $terms g]
    set sampled [dict get $terms vn_samp_uv]
    if {!($gain > 0.5) || !($sampled > 0)} {
        fail "$path gives a gain of $gain and a sampled term of $sampled uV"
    }
    return [list $gain $sampled]
}

# Parse the options
set top 8
set folder ""
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -top {
            if {[llength $argv] == 0} usage
            set argv [lassign $argv top]
            if {![string is integer -strict $top] || $top < 0} {
                fail "-top needs a count, got '$top'"
            }
        }
        -* {
            fail "unknown option $word"
        }
        default {
            if {$folder ne "" || [llength $argv] > 0} usage
            set folder $word
        }
    }
}
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no FOLDER given and SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
}

# Read both summaries and the bench's terms
set from_channel [read_summary [file join $folder noise_channel.txt]]
set from_current [read_summary [file join $folder noise_current.txt]]
lassign [read_terms [file join $folder noise_terms.txt]] gain sampled

# Check that the switch patterns still name devices of the netlist
# A renamed instance would otherwise move its switches' leakage noise to the channel class unseen.
set switches 0
foreach entry $from_current {
    foreach pattern $summing_switches {
        if {[string match $pattern [lindex $entry 0]]} {
            incr switches
            break
        }
    }
}
if {$switches == 0} {
    fail "no device matches the summing-node switches ([join $summing_switches {, }])"
}

# Sum each class from its own summary
# A source that the classes do not know stops the split, so that no source counts as zero.
set power [dict create channel 0.0 current 0.0 flicker 0.0]
set parts {}
foreach {entries wanted} [list $from_channel channel $from_current current] {
    foreach entry $entries {
        lassign $entry device source value
        set class [class_of $device $source]
        if {$class eq ""} {
            fail "source '$source' of $device is in no class"
        }
        if {$class ne $wanted} continue
        dict set power $class [expr {[dict get $power $class] + $value**2}]
        if {$source eq "flicker" && $class eq "channel"} {
            dict set power flicker [expr {[dict get $power flicker] + $value**2}]
        }
        set key [list $class $device $source]
        if {![dict exists $parts $key]} {
            dict set parts $key 0.0
        }
        dict set parts $key [expr {[dict get $parts $key] + $value**2}]
    }
}

# List the largest sources of each class, input-referred
foreach class {channel current} {
    set class_power [dict get $power $class]
    set ranked {}
    dict for {key part_power} $parts {
        if {[lindex $key 0] eq $class} {
            lappend ranked [list $part_power {*}[lrange $key 1 2]]
        }
    }
    foreach part [lrange [lsort -real -decreasing -index 0 $ranked] 0 [expr {$top - 1}]] {
        lassign $part part_power device source
        if {$part_power <= 0.0} break
        puts [format "noise_split: %-7s %7.3f uV %5.1f%%  %s %s" $class \
            [expr {sqrt($part_power)/$gain*1e6}] [expr {100.0*$part_power/$class_power}] $device $source]
    }
}

# Print the figures
set channel_uv [expr {sqrt([dict get $power channel])/$gain*1e6}]
set current_uv [expr {sqrt([dict get $power current])/$gain*1e6}]
set flicker_uv [expr {sqrt([dict get $power flicker])/$gain*1e6}]
puts [format "vn_channel_uv = %.4f" $channel_uv]
puts [format "vn_flicker_uv = %.4f" $flicker_uv]
puts [format "vn_current_uv = %.4f" $current_uv]
puts [format "vn_ota_uv = %.4f" [expr {hypot($channel_uv, $current_uv)}]]
puts [format "vn_samp_uv = %.4f" $sampled]
puts [format "vn_in_uv = %.4f" [expr {sqrt($channel_uv**2 + $current_uv**2 + $sampled**2)}]]
