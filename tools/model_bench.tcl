#!/usr/bin/env tclsh
# PGA model against the transistors

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fundamental_bin 833
    variable record_length 4096
    variable peak_output 0.6
    variable periods {1 2 3 4 5 6 7 8}
    variable check_periods {2 3}
    variable fit_periods {4 5 6 7 8}
    variable gain_periods {4 {10 11} 2 {12 13} 1 {14 15}}
}

# Read the figures printed as "name = value", keeping the last of each name
proc model_bench::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Return the named figures as numbers, and fail on any that is missing, garbled, nan or infinite
proc model_bench::require {figures names} {
    set values [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "figure $name does not read as a number: '$value'"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Fit the columns of rows to values by least squares
# Columns are scaled to unit size first, because the cubic column is 1e-4 of the linear one.
proc model_bench::fit {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count || [llength $rows] != [llength $values]} {
        error "[llength $rows] rows and [llength $values] values cannot fit $count coefficients"
    }
    set scales {}
    for {set column 0} {$column < $count} {incr column} {
        set size 0.0
        foreach row $rows {
            set size [expr {max($size, abs([lindex $row $column]))}]
        }
        if {$size == 0} {
            error "column $column of the fit is all zero"
        }
        lappend scales $size
    }

    # Form the normal equations
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j <= $count} {incr j} {
            set sum 0.0
            foreach row $rows value $values {
                set left [expr {[lindex $row $i]/[lindex $scales $i]}]
                set right [expr {$j < $count ? [lindex $row $j]/[lindex $scales $j] : $value}]
                set sum [expr {$sum + $left*$right}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }

    # Eliminate with partial pivoting
    for {set i 0} {$i < $count} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $count} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $r
            }
        }
        if {abs([lindex $matrix $pivot $i]) < 1e-9} {
            error "the fit is singular: the levels do not separate its $count coefficients"
        }
        set line [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $i]
        lset matrix $i $line
        for {set r 0} {$r < $count} {incr r} {
            if {$r == $i} continue
            set factor [expr {[lindex $matrix $r $i]/[lindex $matrix $i $i]}]
            for {set j $i} {$j <= $count} {incr j} {
                lset matrix $r $j [expr {[lindex $matrix $r $j] - $factor*[lindex $matrix $i $j]}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $count} {incr i} {
        lappend coefficients [expr {[lindex $matrix $i $count]/[lindex $matrix $i $i]/[lindex $scales $i]}]
    }
    return $coefficients
}

# Copy from the kit each kit cell that the deck uses and the netlist does not define
proc model_bench::kit_cells {text netlist library} {
    set used {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s=]+(?:=\S+)?} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            foreach word [lreverse $words] {
                if {[string first = $word] < 0} {
                    if {[string match sg13g2_* $word] && $word ni $used} {
                        lappend used $word
                    }
                    break
                }
            }
        }
    }
    set cells ""
    foreach cell $used {
        if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s" $netlist]} {
            continue
        }
        set definition {}
        foreach line [split $library \n] {
            if {[llength $definition] == 0} {
                if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
                    lappend definition $line
                }
            } else {
                lappend definition $line
                if {[regexp -nocase {^\.ends} $line]} {
                    break
                }
            }
        }
        if {![regexp -nocase {^\.ends} [lindex $definition end]]} {
            error "kit cell $cell is not in the kit's library"
        }
        append cells "* $cell from the kit\n[join $definition \n]\n"
    }
    return $cells
}

# Make each include of the deck absolute, and drop those whose cells the netlist supplies
proc model_bench::deck_body {deck_file netlist} {
    variable root
    set channel [open $deck_file]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    set included ""
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            set path [file join $root $path]
            set channel [open $path]
            set text [read $channel]
            close $channel
            set names [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} $text]
            set supplied [expr {[llength $names] > 0}]
            foreach {match name} $names {
                if {![regexp -nocase -line "^\\.subckt\\s+$name\\s" $netlist]} {
                    set supplied 0
                }
            }
            if {$supplied} {
                lappend body "* [file tail $path] comes with the netlist"
                continue
            }
            append included $text
            set line ".include $path"
        }
        lappend body $line
    }
    return [list [join $body \n] $included]
}

proc model_bench::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model_bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model_bench::run {} {
    variable root
    variable fundamental_bin
    variable record_length
    variable peak_output
    variable periods
    variable check_periods
    variable fit_periods
    variable gain_periods
    global env

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; run this through signoff"
        }
    }
    set directory $env(SIGNOFF_DIR)
    set netlist [read_file $env(SIGNOFF_NETLIST)]
    set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]

    # Write the transistor deck
    lassign [deck_body [file join $root benches model.sp] $netlist] body included
    set library [read_file [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice \
        sg13g2_stdcell.spice]]
    set deck "PGA block figures for the real-number model at $env(SIGNOFF_CORNER)\n"
    append deck ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append deck [kit_cells $included $netlist $library]
    append deck $body
    write_file [file join $directory blocks.sp] $deck

    # Run the transistors
    puts "model: transistor run at $env(SIGNOFF_CORNER) (blocks.sp)"
    flush stdout
    # Run ngspice in the run's folder, where the deck writes its noise summaries
    set log [file join $directory blocks.log]
    set here [pwd]
    cd $directory
    set failed [catch {exec -ignorestderr ngspice -b [file join $directory blocks.sp] >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on blocks.sp: $message (see $log)"
    }
    set text [read_file $log]
    foreach pattern {{(?i)^error} {(?i)meas\S* .*failed} {(?i)timestep too small}} {
        if {[regexp -line $pattern $text line]} {
            error "ngspice reported '$line' (see $log)"
        }
    }

    # Split the noise by source class as the noise bench does
    if {[catch {exec [info nameofexecutable] [file join $root tools noise_split.tcl] $directory 2>@1} \
            split]} {
        error "noise_split failed: $split"
    }
    append text \n $split
    set names {tau_ns ts_1mv_ns held_err_mv g vn_channel_uv vn_current_uv vn_samp_uv vn_in_uv}
    for {set period 1} {$period <= 15} {incr period} {
        lappend names vo_$period vi_$period
    }
    foreach {gain pair} $gain_periods {
        lappend names tau_step_[lindex $pair 1]
    }
    set figures [require [read_figures $text] $names]
    dict with figures {}

    # Check the settling and noise figures
    if {$held_err_mv > 10} {
        error "the noise bench's held state is $held_err_mv mV from the transient, so its noise is not drawn"
    }
    if {!($tau_ns > 0 && $tau_ns < 235)} {
        error "tau_ns = $tau_ns is outside the p2 time; a settling crossing was not found"
    }
    if {!($vn_in_uv > 0)} {
        error "vn_in_uv = $vn_in_uv is not a noise figure"
    }

    # Fit offset, gain, cubic term and carry-over to the fit periods
    # The check periods are left out of the fit, so the comparison below is not with fitted points.
    set rows {}
    set values {}
    foreach period $fit_periods {
        set input [set vi_$period]
        lappend rows [list 1.0 $input [expr {$input**3}] [set vo_[expr {$period - 1}]]]
        lappend values [set vo_$period]
    }
    lassign [fit $rows $values] offset slope a3 carry
    set gain_error [expr {$slope/8.0 - 1.0}]
    set offset_mv [expr {$offset*1000.0}]
    set parameters [list GAIN_ERROR_8 $gain_error TAU_8_NS $tau_ns]

    # Draw gain error and settling at gains 4, 2 and 1 from a positive and a negative period each
    # The carry-over and the output-referred cubic term of gain 8 are taken out of the slope.
    foreach {gain pair} $gain_periods {
        lassign $pair positive negative
        set before [expr {$positive - 1}]
        set cubic [expr {$a3*($gain/8.0)**3}]
        set step [expr {[set vo_$positive] - [set vo_$negative]
            - $carry*([set vo_$before] - [set vo_$positive])
            - $cubic*([set vi_$positive]**3 - [set vi_$negative]**3)}]
        set error [expr {$step/([set vi_$positive] - [set vi_$negative])/$gain - 1.0}]
        set tau [set tau_step_$negative]
        if {!($tau > 0 && $tau < 235)} {
            error "tau at gain $gain reads $tau ns; a settling crossing was not found"
        }
        lappend parameters GAIN_ERROR_$gain $error TAU_${gain}_NS $tau
        puts [format "e_g%d_pct = %.5f" $gain [expr {$error*100.0}]]
        puts [format "tau_g%d_ns = %.4f" $gain $tau]
    }
    lappend parameters A3 $a3 OFFSET_MV $offset_mv CARRY $carry NOISE_UV $vn_in_uv SEED $seed \
        VDD $env(SIGNOFF_VDD) BIN $fundamental_bin RECORD $record_length \
        PEAK [expr {$peak_output/8.0}]
    set lines {}
    foreach {name value} $parameters {
        lappend lines "$name $value"
    }
    write_file [file join $directory parameters.txt] "[join $lines \n]\n"
    puts [format "e_g8_pct = %.5f" [expr {$gain_error*100.0}]]
    puts [format "tau_ns = %.4f" $tau_ns]
    puts [format "ts_1mv_ns = %.3f" $ts_1mv_ns]
    puts [format "a3 = %.5g" $a3]
    puts [format "offset_mv = %.5f" $offset_mv]
    puts [format "carry = %.4g" $carry]
    puts [format "noise_uv = %.3f" $vn_in_uv]
    puts [format "held_err_mv = %.5f" $held_err_mv]

    # Run the model on the transistor run's inputs and on a coherent record
    puts "model: Icarus run (parameters.txt)"
    flush stdout
    set checks [file join $directory checks.txt]
    set inputs {}
    foreach period $periods {
        lappend inputs [set vi_$period]
    }
    write_file $checks "[join $inputs \n]\n"
    set command [list iverilog -g2012 -o [file join $directory pga_tb.vvp]]
    foreach {name value} $parameters {
        lappend command -Ppga_tb.$name=$value
    }
    lappend command [file join $root model pga_tb.sv] [file join $root model pga.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set outputs [file join $directory check_outputs.txt]
    set record [file join $directory record.txt]
    file delete $outputs $record
    if {[catch {exec vvp -n [file join $directory pga_tb.vvp] +checks=$checks +outputs=$outputs \
            +record=$record >& [file join $directory model.log]} message]} {
        error "the model run failed: $message (see model.log)"
    }
    set model [dict create]
    set period 0
    foreach line [split [string trim [read_file $outputs]] \n] {
        dict set model [incr period] [lindex $line 1]
    }
    set model [require $model $periods]

    # Compare the settled outputs of the check periods with the transistors'
    set err_mv 0.0
    foreach period $check_periods {
        set err_mv [expr {max($err_mv, 1000.0*abs([dict get $model $period] - [set vo_$period]))}]
    }
    set fit_err_mv 0.0
    foreach period $fit_periods {
        set fit_err_mv [expr {max($fit_err_mv, 1000.0*abs([dict get $model $period] - [set vo_$period]))}]
    }
    lassign $check_periods positive negative
    set model_slope [expr {([dict get $model $positive] - [dict get $model $negative])/
        ([set vi_$positive] - [set vi_$negative])}]
    set gain_err_pct [expr {abs($model_slope/8.0 - 1.0)*100.0}]
    puts [format "transistor_pos_v = %.7f" [set vo_$positive]]
    puts [format "transistor_neg_v = %.7f" [set vo_$negative]]
    puts [format "model_pos_v = %.7f" [dict get $model $positive]]
    puts [format "model_neg_v = %.7f" [dict get $model $negative]]
    puts [format "fit_err_mv = %.5f" $fit_err_mv]
    puts [format "gain_err_pct = %.5f" $gain_err_pct]
    puts [format "err_mv = %.5f" $err_mv]

    # Read the spectrum of the record
    puts "model: spectrum of the $record_length-sample record"
    flush stdout
    if {[catch {exec [info nameofexecutable] [file join $root tools spectrum.tcl] \
            -bin $fundamental_bin $record 2>@1} message]} {
        error "spectrum failed: $message"
    }
    set spectrum [require [read_figures $message] {thd_dbc sndr_db fund_amp}]
    puts [format "thd_g8_dbc = %.4f" [dict get $spectrum thd_dbc]]
    puts [format "sndr_g8_db = %.4f" [dict get $spectrum sndr_db]]
    puts [format "record_amp_v = %.6f" [dict get $spectrum fund_amp]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::run} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
