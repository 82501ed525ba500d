# Tests of the compression points in benches/linearity.tcl; sourced by tests/run.tcl

source [file join $here .. benches linearity.tcl]

proc compression_of {name} {
    global cases
    linearity::compression {*}[linearity::read_gains [file join $cases linearity_$name.txt]]
}

# The gain falls through 19 dB between -17 and -14 dBm, 0.6 of the way
check linearity_known_point {
    lassign [compression_of known] ip1db op1db index
    near $ip1db -15.2 1e-9 "input 1 dB point"
    near $op1db 3.8 1e-9 "output 1 dB point"
    same $index 3 "level above the point"
}

check linearity_reference_is_the_lowest_level {
    # the gain peaks 0.5 dB over the reference before it falls, and the point stays where it was
    lassign [compression_of expansion] ip1db op1db
    near $ip1db -15.2 1e-9 "input 1 dB point"
    near $op1db 3.8 1e-9 "output 1 dB point"
}

check linearity_never_compresses {
    refuses {compression_of flat} "*0.900 dB*never 1 dB*"
}

check linearity_garbled_table {
    refuses {compression_of garbled} "*'19,6' is not a number*"
    refuses {compression_of no_gain} "*no column gain_db*"
}

check linearity_missing_table {
    refuses {compression_of none} "*no table*"
}

check linearity_levels_must_rise {
    refuses {linearity::compression {-40 -20 -20 -14} {20 19.9 19.6 18.6}} "*does not rise*"
}

check linearity_gain_missing {
    refuses {linearity::compression {-40 -20 -17} {20 19.9}} "*3 input levels for 2 gains*"
    refuses {linearity::compression {-40 -20 -17} {20 nan 19.6}} "*not a finite number*"
}

# A run folder for tests/cases/linearity_run.sp. The IF carries each level of linearity_known.txt from the start of
# its step, which falls on a zero crossing as in the bench, over a common-mode level and an 8 GHz tone on one side.
# The first npn peaks at 1.9 V in the window below the point and the second at 1.7 V after the step past it. A swap
# exchanges the two.
proc linearity_run {folder {swap 0}} {
    global cases
    file mkdir $folder
    file copy -force [file join $cases linearity_run.sp] [file join $folder run.sp]
    lassign [linearity::read_gains [file join $cases linearity_known.txt]] inputs gains
    set starts {0 5e-9 8e-9 11e-9 14e-9}
    set step 5e-12
    set count 3400
    set pi [expr {acos(-1)}]

    set channel [open [file join $folder linearity.raw] w]
    puts $channel "Title: linearity run, hand-written\nDate: none\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: 5\nNo. Points: [expr {$count + 1}]\nVariables:"
    foreach index {0 1 2 3 4} name {time v(if_p) v(if_n) v(top1) v(top2)} {
        puts $channel "\t$index\t$name\t[expr {$index ? "voltage" : "time"}]"
    }
    puts $channel "Values:"
    for {set point 0} {$point <= $count} {incr point} {
        set t [expr {$point * $step}]
        set level 0
        foreach start [lrange $starts 1 end] {
            if {$t >= $start} {
                incr level
            }
        }
        set power [expr {[lindex $inputs $level] + [lindex $gains $level]}]
        set amplitude [expr {sqrt(2 * 100 * 1e-3 * pow(10, $power / 10.0))}]
        set tone [expr {0.5 * $amplitude * sin(2 * $pi * 1e9 * $t)}]
        set early [expr {$point == 1900 ? 1.9 : $point == 2800 ? 1.5 : 1.2}]
        set late [expr {$point == 2800 ? 1.7 : 1.2}]
        if {$swap} {
            lassign [list $late $early] early late
        }
        puts $channel " $point\t$t"
        puts $channel "\t[expr {1.5 + $tone + 0.01 * cos(2 * $pi * 8e9 * $t)}]"
        puts $channel "\t[expr {1.5 - $tone}]\n\t$early\n\t$late\n"
    }
    close $channel
}

check linearity_run_known {
    foreach swap {0 1} worst {xq2 xq1} other {xq1 xq2} {
        set folder [file join [scratch] linearity_swap$swap]
        linearity_run $folder $swap
        set figures [linearity::figures $folder]
        foreach gain [dict get $figures gains] expected {20.0 19.9 19.6 18.6 17.0} {
            near $gain $expected 0.005 "gain"
        }
        near [dict get $figures ip1db] -15.2 0.01 "input 1 dB point"
        near [dict get $figures op1db] 3.8 0.01 "output 1 dB point"
        near [dict get $figures vce] 1.7 1e-12 "largest Vce in compression"
        same [dict get $figures device] $worst "device of the largest Vce"
        same [lindex [dict get $figures each] 2] [list 1.9 $other] "largest Vce below the point"
        same [lindex [dict get $figures each] 4] [list 1.7 $worst] "largest Vce of the top level"
    }
}

proc linearity_deck {} {
    global cases
    set channel [open [file join $cases linearity_run.sp] r]
    set text [read $channel]
    close $channel
    return $text
}

check linearity_run_missing_raw {
    set folder [file join [scratch] linearity_no_raw]
    file mkdir $folder
    file copy -force [file join $cases linearity_run.sp] [file join $folder run.sp]
    refuses {linearity::figures $folder} "*no raw file*"
}

check linearity_run_step_missing {
    set folder [file join [scratch] linearity_step_missing]
    linearity_run $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [string map {"vlevel4 rf_4 rf_3 dc 0\n" ""} [linearity_deck]]
    close $channel
    refuses {linearity::figures $folder} "*steps the RF 3 times for 4 levels*"
}

check linearity_run_too_short {
    set folder [file join [scratch] linearity_too_short]
    linearity_run $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [string map {"t_first=3e-9" "t_first=4e-9"} [linearity_deck]]
    close $channel
    refuses {linearity::figures $folder} "*not the window*"
}
