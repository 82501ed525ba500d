#!/usr/bin/env tclsh
# Compression points of the linearity bench, and the largest Vce once the channel compresses

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval linearity {}

# Available input power and window of every level of the deck that ran, lowest level first: {pin_dbm t0 t1}
proc linearity::levels {params} {
    set count [measure::param $params levels]
    if {$count != int($count) || $count < 3} {
        measure::fail ".param levels = $count: a reference and at least two steps are needed"
    }
    set first [measure::param $params t_first]
    set slot [measure::param $params t_slot]
    set window [measure::param $params t_window]
    if {$window <= 0 || $window > $slot} {
        measure::fail "a window of $window s does not fit a slot of $slot s"
    }
    set result {}
    set previous -1e99
    for {set index 0} {$index < int($count)} {incr index} {
        set level [measure::param $params pin${index}_dbm]
        if {$level <= $previous} {
            measure::fail "level $index ($level dBm) does not rise above the one before ($previous dBm)"
        }
        set previous $level
        set t0 [expr {$first + $index * $slot}]
        lappend result [list $level $t0 [expr {$t0 + $window}]]
    }
    return $result
}

# The deck must step up once for every level above the reference.
proc linearity::check_steps {deck count} {
    set steps 0
    foreach line [measure::read_lines $deck] {
        if {[regexp -nocase {^vlevel(\d+)\s} $line -> index] && $index > 0} {
            incr steps
        }
    }
    if {$steps != $count - 1} {
        measure::fail "$deck steps the RF $steps times for [expr {$count - 1}] levels above the reference"
    }
}

# Conversion gain of each level, in dB
proc linearity::gains {times output levels intermediate load} {
    lmap level $levels {
        lassign $level pin t0 t1
        set amplitude [measure::magnitude [measure::tone $times $output $intermediate $t0 $t1]]
        expr {[measure::dbm $amplitude $load] - $pin}
    }
}

# The samples of a run from t0 up to t1
proc linearity::slice {raw t0 t1} {
    set times [dict get $raw time]
    set first [lsearch -bisect -real $times $t0]
    if {$first < 0 || [lindex $times $first] < $t0} {
        incr first
    }
    set last [lsearch -bisect -real $times $t1]
    if {$last >= 0 && [lindex $times $last] >= $t1} {
        incr last -1
    }
    if {$last < $first} {
        measure::fail "no sample from $t0 to $t1 s"
    }
    dict map {name values} $raw {
        lrange $values $first $last
    }
}

# The first point where the gain has fallen 1 dB below that of the lowest level, by linear interpolation in dB
# between the two levels around it: {ip1db op1db index}, index being the level above the point
proc linearity::compression {inputs gains} {
    if {[llength $inputs] != [llength $gains]} {
        measure::fail "[llength $inputs] input levels for [llength $gains] gains"
    }
    if {[llength $inputs] < 2} {
        measure::fail "compression needs a reference and at least one more level"
    }
    foreach input $inputs gain $gains {
        measure::finite $input "an input level"
        measure::finite $gain "a gain"
    }
    for {set index 1} {$index < [llength $inputs]} {incr index} {
        if {[lindex $inputs $index] <= [lindex $inputs [expr {$index - 1}]]} {
            measure::fail "input level [lindex $inputs $index] dBm does not rise above the one before"
        }
    }

    set target [expr {[lindex $gains 0] - 1.0}]
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set gain [lindex $gains $index]
        if {$gain > $target} {
            continue
        }
        set below [expr {$index - 1}]
        set gain_below [lindex $gains $below]
        set input_below [lindex $inputs $below]
        set fraction [expr {($gain_below - $target) / ($gain_below - $gain)}]
        set input [expr {$input_below + $fraction * ([lindex $inputs $index] - $input_below)}]
        return [list $input [expr {$input + $target}] $index]
    }
    set lowest [tcl::mathfunc::min {*}$gains]
    measure::fail [format "the gain falls at most %.3f dB below the reference up to %.2f dBm in, never 1 dB" \
        [expr {[lindex $gains 0] - $lowest}] [lindex $inputs end]]
}

# A table of 'pin_dbm gain_db' with a header line
proc linearity::read_gains {path} {
    set table [measure::read_table $path]
    foreach column {pin_dbm gain_db} {
        if {![dict exists $table $column]} {
            measure::fail "$path has no column $column"
        }
    }
    return [list [dict get $table pin_dbm] [dict get $table gain_db]]
}

# Every figure of one run: the levels, their gains, the compression point and the largest Vce past it
proc linearity::figures {folder} {
    set deck [file join $folder run.sp]
    set params [measure::deck_params $deck]
    set intermediate [measure::param $params if_hz]
    set load [measure::param $params rload]
    set settle [measure::param $params t_settle]
    set levels [levels $params]
    check_steps $deck [llength $levels]
    set devices [measure::npn_list $deck]
    set raw [measure::read_raw [file join $folder linearity.raw]]
    set times [dict get $raw time]

    set inputs [lmap level $levels {lindex $level 0}]
    set gains [gains $times [measure::difference $raw if_p if_n] $levels $intermediate $load]
    lassign [compression $inputs $gains] ip1db op1db index

    # each level from its step to the next
    set steps [list [lindex $times 0]]
    foreach level [lrange $levels 1 end] {
        lappend steps [expr {[lindex $level 1] - $settle}]
    }
    set each {}
    foreach t0 $steps t1 [lrange $steps 1 end] {
        set part [expr {$t1 eq "" ? $raw : [slice $raw $t0 $t1]}]
        lappend each [measure::worst_npn $part $devices $t0 collector]
    }

    # from the step onto the first level past the 1 dB point to the end of the run
    lassign [measure::worst_npn $raw $devices [lindex $steps $index] collector] vce device
    return [dict create inputs $inputs gains $gains ip1db $ip1db op1db $op1db index $index vce $vce device $device \
        each $each]
}

proc linearity::run {folder} {
    set figures [figures $folder]
    dict with figures {
        foreach input $inputs gain $gains worst $each {
            puts [format "level %.2f dBm: gain %.3f dB, output %.2f dBm, largest Vce %.3f V (%s)" $input $gain \
                [expr {$input + $gain}] {*}$worst]
        }
        measure::print gain_db [lindex $gains 0]
        measure::print op1db_dbm $op1db
        measure::print ip1db_dbm $ip1db
        measure::print vce_max_v $vce
        puts "largest Vce in compression: $device"

        # every level, for the datasheet
        set channel [open [file join $folder compression.txt] w]
        puts $channel "# generated by benches/linearity.tcl: IF output and conversion gain at each available RF power"
        puts $channel "pin_dbm pout_dbm gain_db"
        foreach input $inputs gain $gains {
            puts $channel [format "%.2f %.4f %.4f" $input [expr {$input + $gain}] $gain]
        }
        close $channel
    }
}

if {[info exists argv0] && [file tail $argv0] eq "linearity.tcl"} {
    set folder [expr {[llength $argv] == 2 && [lindex $argv 0] eq "-dir" ? [lindex $argv 1] :
                      [info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    if {$folder eq "" || [catch {linearity::run $folder} message]} {
        puts stderr "linearity: [expr {$folder eq "" ? "no -dir given and SIGNOFF_DIR is not set" : $message}]"
        exit 1
    }
}
