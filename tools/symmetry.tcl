#!/usr/bin/env tclsh
# Mirrored wiring capacitance

proc fail {message} {
    puts stderr "symmetry: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh tools/symmetry.tcl NETLIST \[--cell NAME\] \[--show COUNT\] \[--pair NET NET\]..."
}

# A SPICE number with an optional scale suffix, in plain units
proc spice_number {text line} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    set lower [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $lower -> value suffix]} {
        fail "cannot read the value '$text' in: $line"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

# Joined lines, each with the number of its first line: a line that starts with + continues the
# one before
proc logical_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Key of an unordered pair of nets
proc pair_key {first second} {
    return [lsort [list $first $second]]
}

# Capacitance between two nets, zero where no capacitor joins them
proc value {key} {
    global capacitance
    if {[dict exists $capacitance $key]} {
        return [dict get $capacitance $key]
    }
    return 0.0
}

# Read the arguments
set path ""
set cell ""
set show 0
set pairs {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --cell {
            set cell [lindex $argv [incr index]]
            if {$cell eq ""} usage
        }
        --show {
            set show [lindex $argv [incr index]]
            if {![string is integer -strict $show] || $show < 0} usage
        }
        --pair {
            set first [lindex $argv [incr index]]
            set second [lindex $argv [incr index]]
            if {$first eq "" || $second eq ""} usage
            lappend pairs $first $second
        }
        default {
            if {$path ne "" || [string match -* $word]} usage
            set path $word
        }
    }
}
if {$path eq ""} usage

# Stage 1's drains are ports of their own, joined to o1n and o1p only at the level above, so
# they are a mirrored pair too.
if {$pairs eq ""} {
    set pairs {outp outn ccp ccn o1n o1p o1n_drive o1p_drive dn dp inp inn}
}

# Map every net of a pair onto its mirror
set mirror [dict create]
foreach {first second} $pairs {
    if {$first eq $second || [dict exists $mirror $first] || [dict exists $mirror $second]} {
        fail "a net is named in more than one pair, or paired with itself: $first $second"
    }
    dict set mirror $first $second
    dict set mirror $second $first
}

# Read the netlist
if {[catch {open $path} channel]} {
    fail "cannot read $path"
}
set text [read $channel]
close $channel

# Add up the capacitors of the chosen subcircuit
# Every capacitor line between .subckt and .ends is wiring, and a net with no mirror stands for
# itself, so ground, substrate and supply capacitance are compared like any coupling.
set found {}
set inside ""
set ended 0
set capacitance [dict create]
set nets [dict create]
set count 0
foreach numbered [logical_lines $text] {
    lassign $numbered number line
    set words [regexp -all -inline {\S+} $line]
    set first [lindex $words 0]
    if {$first eq "" || [string index $first 0] eq "*"} {
        continue
    }
    if {[regexp -nocase {^\.subckt$} $first]} {
        if {$inside ne ""} {
            fail "line $number: a .subckt inside .subckt $inside"
        }
        set inside [lindex $words 1]
        if {$inside eq ""} {
            fail "line $number: a .subckt with no name"
        }
        lappend found $inside
        continue
    }
    if {[regexp -nocase {^\.ends$} $first]} {
        if {$inside eq ""} {
            fail "line $number: .ends outside a .subckt"
        }
        if {$cell eq "" || $inside eq $cell} {
            incr ended
        }
        set inside ""
        continue
    }
    if {[string index $first 0] eq "."} {
        continue
    }
    if {![regexp {^[A-Za-z]} $first]} {
        fail "line $number cannot be read: $line"
    }
    if {![regexp -nocase {^c} $first]} {
        continue
    }
    if {$inside eq ""} {
        fail "line $number: a capacitor outside a .subckt: $line"
    }
    if {$cell ne "" && $inside ne $cell} {
        continue
    }
    if {[llength $words] != 4} {
        fail "line $number is not a capacitor of two nets and a value: $line"
    }
    lassign $words name a b value
    set farads [spice_number $value $line]
    dict set nets $a 1
    dict set nets $b 1
    incr count
    if {$a eq $b} {
        continue
    }
    set key [pair_key $a $b]
    dict set capacitance $key [expr {[value $key] + $farads}]
}
if {$inside ne ""} {
    fail "$path ends inside .subckt $inside, so it is cut short"
}

# Check that exactly one subcircuit was read and that every pair is in it
if {$cell eq "" && [llength $found] != 1} {
    fail "$path holds [llength $found] subcircuits ([join $found]), name one with --cell"
}
if {$cell ne "" && $cell ni $found} {
    fail "$path holds no subcircuit $cell"
}
if {$ended != 1} {
    fail "$path holds subcircuit [expr {$cell eq "" ? [lindex $found 0] : $cell}] more than once"
}
if {$count == 0} {
    fail "$path holds no capacitor, so it is not an extraction with wiring capacitance"
}
set absent {}
foreach net [dict keys $mirror] {
    if {![dict exists $nets $net]} {
        lappend absent $net
    }
}
if {$absent ne ""} {
    fail "no capacitor on [join [lsort $absent] {, }] in $path, so the pairs can't be compared"
}
puts "symmetry: $path: $count capacitors on [dict size $nets] nets,\
    [expr {[llength $pairs] / 2}] mirrored pairs"

# Compare each coupling with its mirror image
# A coupling whose image is itself (ccn to ccp, or between two unmirrored nets) is skipped.
proc image {net} {
    global mirror
    if {[dict exists $mirror $net]} {
        return [dict get $mirror $net]
    }
    return $net
}
set comparisons {}
foreach key [dict keys $capacitance] {
    lassign $key a b
    set other [pair_key [image $a] [image $b]]
    if {$other eq $key || ([dict exists $capacitance $other] && [string compare $other $key] < 0)} {
        continue
    }
    lappend comparisons [list [expr {abs([value $key] - [value $other])}] $key $other]
}
if {$comparisons eq ""} {
    fail "no coupling of a mirrored net has an image to compare with"
}
set comparisons [lsort -real -decreasing -index 0 $comparisons]

# Print each pair's total capacitance and worst comparison
proc femto {farads} {
    return [format %.3f [expr {$farads * 1e15}]]
}
proc total {net} {
    global capacitance
    set sum 0.0
    dict for {key farads} $capacitance {
        if {$net in $key} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}
proc describe {comparison} {
    lassign $comparison difference key other
    return "[join $key -] [femto [value $key]] fF against [join $other -] [femto [value $other]] fF"
}
foreach {first second} $pairs {
    set line "symmetry: $first [femto [total $first]] fF, $second [femto [total $second]] fF in all"
    foreach comparison $comparisons {
        set touched [concat {*}[lrange $comparison 1 2]]
        if {$first in $touched || $second in $touched} {
            append line ", worst [describe $comparison]"
            break
        }
    }
    puts $line
}

# List the largest differences when asked
foreach comparison [lrange $comparisons 0 [expr {$show - 1}]] {
    puts "symmetry: [femto [lindex $comparison 0]] fF apart, [describe $comparison]"
}

# Report the worst comparison as the figure
set worst [lindex $comparisons 0]
puts "symmetry: worst [describe $worst], [femto [lindex $worst 0]] fF apart"
puts "worst_ff = [femto [lindex $worst 0]]"
