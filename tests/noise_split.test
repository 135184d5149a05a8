# Tests of tools/noise_split.tcl

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools noise_split.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] noise-split-test-[pid]]
file mkdir $scratch

# Run the script and return its figures as a dict, or its error
proc split_figures {args} {
    global script
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]} {
        return -code error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Return the exit code, whether any figure was printed, and the output of a run that must fail
proc split_failure {args} {
    global script
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    set status [lindex [dict get $options -errorcode] end]
    if {!$code} {
        set status 0
    }
    return [list $status [regexp -line {^\w+ = } $output] $output]
}

# Copy the known case to a scratch folder, with one summary edited by a script
proc edited_case {name file edit} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy [file join $cases noise_known] $folder
    set path [file join $folder $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [apply [list text $edit] $text]
    close $channel
    return $folder
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Known answer
test noise-split-1.1 {each class from its own summary, input-referred} -body {
    set figures [split_figures [file join $cases noise_known]]
    list [near [dict get $figures vn_channel_uv] 60 1e-3] [near [dict get $figures vn_current_uv] 25 1e-3] \
        [near [dict get $figures vn_ota_uv] 65 1e-3] [near [dict get $figures vn_samp_uv] 72 1e-3] \
        [near [dict get $figures vn_in_uv] 97 1e-3] [near [dict get $figures vn_flicker_uv] 48 1e-3]
} -result {1 1 1 1 1 1}

test noise-split-1.2 {the reset switch counts with the current noise, the largest source first} -body {
    set output [exec [info nameofexecutable] $script -top 2 [file join $cases noise_known]]
    list [regexp -line {^noise_split: current\s+20\.000 uV\s+64\.0%  n\.xsamp_p\.xmnrs\.nsg13_lv_nmos idid$} $output] \
        [regexp -line {^noise_split: channel\s+48\.000 uV\s+64\.0%  n\.xota\.xm1\.nsg13_lv_pmos flicker$} $output] \
        [llength [regexp -all -inline -line {^noise_split: channel } $output]]
} -result {1 1 2}

test noise-split-1.3 {summaries from SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [file join $cases noise_known]
    set figures [split_figures]
    unset env(SIGNOFF_DIR)
    near [dict get $figures vn_in_uv] 97 1e-3
} -result 1

# Summaries that must fail
test noise-split-2.1 {garbled summary} -body {
    set result [split_failure [file join $cases noise_garbled]]
    list {*}[lrange $result 0 1] [regexp {noise_channel.txt line 7 does not parse} [lindex $result 2]]
} -result {1 0 1}

test noise-split-2.2 {a source name that no class knows} -body {
    set folder [edited_case unknown noise_current.txt {
        string map {onoise_total_n.xota.xm1.nsg13_lv_pmos_igs onoise_total_n.xota.xm1.nsg13_lv_pmos_igx} $text
    }]
    set result [split_failure $folder]
    list {*}[lrange $result 0 1] [regexp {nsg13_lv_pmos_igx' has a source name that the classes do not know} \
        [lindex $result 2]]
} -result {1 0 1}

test noise-split-2.3 {a lost source no longer adds up to the total} -body {
    set folder [edited_case lost noise_channel.txt {
        regsub -line {^onoise_total_n\.xota\.xm7p\.nsg13_lv_nmos_idid = .*\n} $text {}
    }]
    set result [split_failure $folder]
    list {*}[lrange $result 0 1] [regexp {the sources add up to} [lindex $result 2]]
} -result {1 0 1}

test noise-split-2.4 {no total} -body {
    set folder [edited_case untotalled noise_current.txt {
        regsub -line {^onoise_total = .*\n} $text {}
    }]
    lrange [split_failure $folder] 0 1
} -result {1 0}

test noise-split-2.5 {a line that is no summary entry} -body {
    set folder [edited_case foreign noise_channel.txt {
        return "frequency = 500\n$text"
    }]
    set result [split_failure $folder]
    list {*}[lrange $result 0 1] [regexp {no noise summary entry} [lindex $result 2]]
} -result {1 0 1}

test noise-split-2.6 {empty summary} -body {
    set folder [edited_case empty noise_current.txt {
        return ""
    }]
    lrange [split_failure $folder] 0 1
} -result {1 0}

test noise-split-2.7 {missing terms} -body {
    set folder [edited_case termless noise_terms.txt {
        return ""
    }]
    file delete [file join $folder noise_terms.txt]
    lrange [split_failure $folder] 0 1
} -result {1 0}

test noise-split-2.8 {summaries in which no switch at the summing nodes is found} -body {
    set folder [edited_case renamed noise_current.txt {
        string map {.xsamp_p.xmnrs. .xsampler.xmnrs.} $text
    }]
    set result [split_failure $folder]
    list {*}[lrange $result 0 1] [regexp {no device matches the summing-node switches} [lindex $result 2]]
} -result {1 0 1}

test noise-split-2.9 {no folder and no SIGNOFF_DIR} -body {
    lrange [split_failure] 0 1
} -result {1 0}

file delete -force $scratch
cleanupTests
