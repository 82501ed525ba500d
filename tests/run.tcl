#!/usr/bin/env tclsh
# Tests of the bench measurements in benches/measure.tcl. Cases listed in tests/misses.txt are known misses:
# they are run and printed, and they do not fail the run.

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches measure.tcl]

set passed 0
set failed 0
set missed 0
set misses [dict create]
if {[file readable [file join $here misses.txt]]} {
    set channel [open [file join $here misses.txt] r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(\S+)\s+(.+)$} $line -> name reason] && [string index $name 0] ne "#"} {
            dict set misses $name $reason
        }
    }
    close $channel
}

proc check {name body} {
    global passed failed missed misses
    if {[catch {uplevel 1 $body} message]} {
        if {[dict exists $misses $name]} {
            puts "listed miss: $name: $message ([dict get $misses $name])"
            incr missed
        } else {
            puts "FAILED: $name: $message"
            incr failed
        }
    } else {
        if {[dict exists $misses $name]} {
            puts "listed miss now passes, take it off tests/misses.txt: $name"
        }
        incr passed
    }
}

proc near {value expected tolerance what} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

proc same {value expected what} {
    if {$value ne $expected} {
        error "$what is '$value', expected '$expected'"
    }
}

# The body must fail with a message matching the pattern.
proc refuses {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "accepted what it should refuse"
    }
    if {![string match -nocase $pattern $message]} {
        error "refused for another reason: $message"
    }
}

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pegrin_tests_[pid]]
    file mkdir $folder
    return $folder
}

# A signal sampled on an uneven grid, from a fixed seed
proc sampled {stop function} {
    expr {srand(7)}
    set times {}
    set values {}
    set t 0.0
    while {$t < $stop} {
        lappend times $t
        lappend values [apply [list t $function] $t]
        set t [expr {$t + 2e-12 + 4e-12 * rand()}]
    }
    lappend times $stop
    lappend values [apply [list t $function] $stop]
    return [list $times $values]
}

# Tones

check tone_known_amplitude_and_phase {
    lassign [sampled 3e-9 {expr {0.5 + 0.3 * cos(2 * acos(-1) * 1e9 * $t + 0.7) + 0.1 * cos(2 * acos(-1) * 8e9 * $t)}}] times values
    set phasor [measure::tone $times $values 1e9 1e-9 3e-9]
    near [measure::magnitude $phasor] 0.3 0.0015 "amplitude at 1 GHz"
    near [expr {atan2([lindex $phasor 1], [lindex $phasor 0])}] 0.7 0.01 "phase at 1 GHz"
    near [measure::magnitude [measure::tone $times $values 8e9 1e-9 3e-9]] 0.1 0.0015 "amplitude at 8 GHz"
}

check tone_sign_follows_the_signal {
    lassign [sampled 2e-9 {expr {-0.2 * cos(2 * acos(-1) * 1e9 * $t)}}] times values
    set phasor [measure::tone $times $values 1e9 0 2e-9]
    near [lindex $phasor 0] -0.2 0.001 "in-phase part of a negated cosine"
}

check tone_window_outside_the_run {
    lassign [sampled 1e-9 {expr {cos(2 * acos(-1) * 1e9 * $t)}}] times values
    refuses {measure::tone $times $values 1e9 0 2e-9} "*not the window*"
}

# LO leakage parts: 2 mV of LO at the mixer, a -3 mV emitter offset under 1 mV of LO, 5 mV of LO at the quad
check leak_parts_known_answers {
    set lo {2 * acos(-1) * 8e9 * $t}
    lassign [sampled 3e-9 "expr {0.002 * cos($lo) + 0.0004 * cos(2 * acos(-1) * 1e9 * \$t)}"] times mixer
    lassign [sampled 3e-9 "expr {-0.003 + 0.001 * cos($lo)}"] - emitters
    lassign [sampled 3e-9 "expr {0.005 * sin($lo) + 0.02 * cos(2 * $lo)}"] - quad
    set parts [measure::leak_parts $times $mixer $emitters $quad 8e9 1e-9 3e-9]
    near [dict get $parts lo_leak_mixer] 0.002 2e-5 "LO at the mixer"
    near [dict get $parts rf_pair_offset] -0.003 2e-5 "RF emitter offset, with its sign"
    near [dict get $parts quad_lo] 0.005 5e-5 "LO at the quad emitters"
    set parts [measure::leak_parts $times $quad $emitters $mixer 8e9 1e-9 3e-9]
    near [dict get $parts lo_leak_mixer] 0.005 5e-5 "LO at the mixer, inputs swapped"
    near [dict get $parts quad_lo] 0.002 2e-5 "LO at the quad, inputs swapped"
}

check leak_parts_missing_node {
    lassign [sampled 1e-9 {expr {cos(2 * acos(-1) * 8e9 * $t)}}] times values
    refuses {measure::leak_parts $times $values {} $values 8e9 0 1e-9} "*rf_emitters difference has 0 points*"
    refuses {measure::leak_parts $times $values [lrange $values 1 end] $values 8e9 0 1e-9} "*rf_emitters*"
}

check kick_node_out_of_range {
    set folder [file join [scratch] kick_node]
    file mkdir $folder
    foreach which {0 6 2.5} {
        set channel [open [file join $folder run.sp] w]
        puts $channel "* kick\n.param kick_node=$which\n.param t_kick=1e-9 t_stop=201e-9"
        close $channel
        refuses {measure::run_kick $folder} "*names none of the 5 kicked nodes*"
    }
}

check dbm_of_a_known_power {
    near [measure::dbm [expr {sqrt(2 * 100 * 1e-3)}] 100] 0.0 1e-9 "0 dBm into 100 ohm"
    near [measure::dbm 0.01 50] -30.0 1e-9 "10 mV peak into 50 ohm"
}

check average_of_a_ramp {
    near [measure::average {0 1 2 3} {0 1 2 3} 0.5 2.5] 1.5 1e-12 "mean of a ramp"
    refuses {measure::average {0 1} {0 1} 0 2} "*not the window*"
}

# Raw files from ngspice itself

set folder [scratch]
file copy -force [file join $cases tone_rc.sp] $folder
set ngspice_log [file join $folder ngspice.log]
set ngspice_ran [expr {![catch {exec sh -c "cd '$folder' && ngspice -b tone_rc.sp >ngspice.log 2>&1"}]}]

check raw_binary_from_ngspice {
    if {!$ngspice_ran} {
        error "ngspice did not run the case (see $ngspice_log)"
    }
    set raw [measure::read_raw [file join $folder tone_rc.raw]]
    set times [dict get $raw time]
    near [measure::magnitude [measure::tone $times [dict get $raw v(in)] 1e9 1e-9 4e-9]] 0.2 0.001 "source amplitude"
    # RC of 1 kohm and 0.159155 pF has its corner at 1 GHz: 1/sqrt(2) of the source, 45 degrees behind
    set source [measure::tone $times [dict get $raw v(in)] 1e9 2e-9 4e-9]
    set phasor [measure::tone $times [dict get $raw v(out)] 1e9 2e-9 4e-9]
    near [measure::magnitude $phasor] [expr {0.2 / sqrt(2)}] 0.002 "RC output amplitude"
    set lag [expr {atan2([lindex $phasor 1], [lindex $phasor 0]) - atan2([lindex $source 1], [lindex $source 0])}]
    near $lag [expr {-acos(-1) / 4}] 0.02 "RC output phase against the source"
}

check raw_cut_short {
    set path [file join $folder tone_rc.raw]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set cut [file join $folder cut.raw]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    refuses {measure::read_raw $cut} "*cut short*"
}

check raw_missing_file {
    refuses {measure::read_raw [file join $folder none.raw]} "*no raw file*"
}

check raw_missing_vector {
    refuses {measure::read_raw [file join $folder tone_rc.raw] {time v(nowhere)}} "*no vector v(nowhere)*"
}

check raw_garbled_value {
    refuses {measure::read_raw [file join $cases garbled.txt]} "*not a number*"
}

# npn13G2 in a netlist, and the worst of them

check npn_list_through_the_hierarchy {
    set devices [lsort -index 0 [measure::npn_list [file join $cases two_npn.sp]]]
    same $devices {{xdut.xinner.xq2 top2 base xdut.xinner.mid} {xdut.xq1 top1 base 0}} "devices"
}

check save_lines_cover_every_terminal {
    same [measure::save_lines [file join $cases two_npn.sp]] \
        {{.save v(top1)} {.save v(base)} {.save v(top2)} {.save v(xdut.xinner.mid)}} "save lines"
}

check npn_list_undefined_subcircuit {
    refuses {measure::npn_list [file join $cases undefined_cell.sp]} "*no .subckt missing_cell*"
}

check npn_list_missing_netlist {
    refuses {measure::npn_list [file join $cases none.sp]} "*no netlist*"
}

check worst_vce_second_device {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [measure::read_raw [file join $cases two_npn_q2_worst.txt]]
    lassign [measure::worst_npn $raw $devices 1e-9 collector] value device
    near $value 1.5 1e-12 "largest Vce"
    same $device xdut.xinner.xq2 "worst device"
}

check worst_vce_first_device {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [measure::read_raw [file join $cases two_npn_q1_worst.txt]]
    lassign [measure::worst_npn $raw $devices 1e-9 collector] value device
    near $value 1.5 1e-12 "largest Vce"
    same $device xdut.xq1 "worst device"
}

check worst_vce_counts_from_the_start_given {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [measure::read_raw [file join $cases two_npn_q2_worst.txt]]
    lassign [measure::worst_npn $raw $devices 0 collector] value device
    near $value 2.0 1e-12 "largest Vce from t = 0"
    same $device xdut.xq1 "worst device"
}

check worst_vbe_absolute {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [measure::read_raw [file join $cases two_npn_q2_worst.txt]]
    # xq1: base 0.8 to 0.85 over a grounded emitter; xq2: base less mid, 0.7 to 0.65
    lassign [measure::worst_npn $raw $devices 0 base 1] value device
    near $value 0.85 1e-12 "largest |Vbe|"
    same $device xdut.xq1 "worst device"
}

check worst_npn_missing_node {
    set devices {{xdut.xq9 nowhere base 0}}
    set raw [measure::read_raw [file join $cases two_npn_q2_worst.txt]]
    refuses {measure::worst_npn $raw $devices 0 collector} "*no vector v(nowhere)*"
}

# Lowest terminal, and the largest Vce between two times, over the two_npn devices:
# xq1 top1 base 0, xq2 top2 base xdut.xinner.mid
proc terminal_run {top1 top2 base mid} {
    return [dict create time {0 1e-9 2e-9 3e-9} v(top1) $top1 v(top2) $top2 v(base) $base v(xdut.xinner.mid) $mid]
}

check lowest_terminal_emitter_of_the_second {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [terminal_run {1 1 1 1} {1 1 1 1} {0.8 0.8 0.7 0.8} {0.1 -0.05 -0.32 0.1}]
    lassign [measure::lowest_npn $raw $devices 0] value device terminal when
    near $value -0.32 1e-12 "lowest terminal"
    same [list $device $terminal] {xdut.xinner.xq2 emitter} "where"
    near $when 2e-9 1e-18 "time"
}

check lowest_terminal_collector_of_the_first {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [terminal_run {1 -0.41 1 1} {1 1 1 1} {0.8 0.8 0.7 0.8} {0.1 -0.05 -0.32 0.1}]
    lassign [measure::lowest_npn $raw $devices 0] value device terminal when
    near $value -0.41 1e-12 "lowest terminal"
    same [list $device $terminal] {xdut.xq1 collector} "where"
    near $when 1e-9 1e-18 "time"
}

check lowest_terminal_counts_from_the_time_given {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [terminal_run {1 -0.41 1 1} {1 1 1 1} {0.8 0.8 0.7 0.8} {0.1 -0.05 -0.32 0.1}]
    lassign [measure::lowest_npn $raw $devices 1.5e-9] value device terminal
    near $value -0.32 1e-12 "lowest terminal after 1.5 ns"
    same $device xdut.xinner.xq2 "device"
}

check lowest_terminal_missing_node {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [dict create time {0 1e-9} v(top1) {1 1} v(base) {0.8 0.8} v(xdut.xinner.mid) {0 0}]
    refuses {measure::lowest_npn $raw $devices 0} "*no vector v(top2)*"
}

check vce_between_known_in_both_orders {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    # xq1: Vce = top1; xq2: Vce = top2 - mid
    set raw [terminal_run {1.0 1.2 2.0 1.0} {1.5 1.9 1.4 1.4} {0.8 0.8 0.8 0.8} {0.1 0.2 0.2 0.2}]
    lassign [measure::worst_vce_between $raw $devices 0 1.5e-9] value device when
    near $value 1.7 1e-12 "largest Vce to 1.5 ns"
    same $device xdut.xinner.xq2 "device to 1.5 ns"
    near $when 1e-9 1e-18 "time"
    lassign [measure::worst_vce_between $raw $devices 1.5e-9 3e-9] value device when
    near $value 2.0 1e-12 "largest Vce from 1.5 ns"
    same $device xdut.xq1 "device from 1.5 ns"
}

check vce_between_empty_window {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [terminal_run {1 1 1 1} {1 1 1 1} {0.8 0.8 0.8 0.8} {0 0 0 0}]
    refuses {measure::worst_vce_between $raw $devices 4e-9 5e-9} "*no sample between*"
}

check npn_list_keeps_parameters {
    set devices [lsort -index 0 [measure::npn_list [file join $cases two_npn.sp] 1]]
    same $devices {{xdut.xinner.xq2 top2 base xdut.xinner.mid nx=2} {xdut.xq1 top1 base 0 nx=1}} "devices"
}

# The largest Vce, and the largest Vbe among the samples above 1.6 V, each from the other device in the second
# case. Both devices are given Nx=1 here, so that their Vbe compare.
check vce_samples_in_both_orders {
    set devices {{xdut.xq1 top1 base 0 nx=1} {xdut.xinner.xq2 top2 base xdut.xinner.mid nx=1}}
    # xq1 has the largest Vce at 1 ns; xq2 is above 1.6 V at 1 and 2 ns, with more Vbe at 2 ns; xq1 has the most
    # Vbe at 3 ns, where its Vce is 1 V
    set raw [terminal_run {1.0 2.5 1.2 1.0} {1.0 1.9 1.9 1.0} {0.0 0.3 0.6 0.8} {0.0 0.1 0.1 0.0}]
    lassign [measure::vce_samples $raw $devices 1.6] largest samples
    same $largest {xdut.xq1 1e-9 2.5 0.3 0.0} "largest Vce"
    same $samples {{xdut.xinner.xq2 2e-9 1.9 0.6 0.1}} "largest Vbe above 1.6 V"
    set raw [terminal_run {1.0 1.9 1.9 1.0} {1.0 2.6 1.3 1.1} {0.0 0.3 0.6 0.8} {0.0 0.1 0.1 0.0}]
    lassign [measure::vce_samples $raw $devices 1.6] largest samples
    same $largest {xdut.xinner.xq2 1e-9 2.6 0.3 0.1} "largest Vce, second case"
    same $samples {{xdut.xq1 2e-9 1.9 0.6 0.0}} "largest Vbe above 1.6 V, second case"
}

check vce_samples_one_for_each_size {
    set devices [measure::npn_list [file join $cases two_npn.sp] 1]
    set raw [terminal_run {1.0 2.5 1.2 1.0} {1.0 1.9 1.9 1.0} {0.0 0.3 0.6 0.8} {0.0 0.1 0.1 0.0}]
    lassign [measure::vce_samples $raw $devices 1.6] largest samples
    same [lsort -index 0 $samples] {{xdut.xinner.xq2 2e-9 1.9 0.6 0.1} {xdut.xq1 1e-9 2.5 0.3 0.0}} "samples"
}

check vce_samples_none_above_the_limit {
    set devices [measure::npn_list [file join $cases two_npn.sp] 1]
    set raw [terminal_run {1.0 1.6 1.2 1.0} {1.0 1.5 1.4 1.0} {0.0 0.3 0.6 0.8} {0.0 0.1 0.1 0.0}]
    lassign [measure::vce_samples $raw $devices 1.6] largest samples
    same [lrange $largest 0 1] {xdut.xq1 1e-9} "largest Vce"
    same $samples {} "samples above 1.6 V"
}

check vce_samples_missing_node {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [dict create time {0 1e-9} v(top1) {1 1} v(base) {0.8 0.8} v(xdut.xinner.mid) {0 0}]
    refuses {measure::vce_samples $raw $devices 1.6} "*no vector v(top2)*"
}

# One npn13G2 in ngspice. The case decks name the kit under /opt/pdk, as signoff writes them.
proc kit_deck {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    if {[info exists ::env(PDK_ROOT)]} {
        set text [string map [list /opt/pdk/ $::env(PDK_ROOT)/] $text]
    }
    set path [file join [scratch] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

check model_lines_of_a_run {
    set lines [measure::model_lines [kit_deck npn_bias_run.sp]]
    same [llength $lines] 8 "number of lines"
    same [lindex $lines end] ".temp 105" "temperature"
    same [lrange [lindex $lines 4] 2 end] hbt_bcs "bipolar corner"
}

# Known answers from tests/cases/npn_bias_hand.sp, run by hand with ngspice -b: 347.4894 uA at Vbe 0.72 V and
# 41.51 pA (with the 1 Tohm node shunts) at Vbe 0 and Vce 2.6 V, both at 105 C in the ff_hot models with Nx=2
check npn_current_known {
    set deck [kit_deck npn_bias_run.sp]
    near [expr {[measure::npn_current $deck nx=2 2.1 1.02 0.3] * 1e6}] 347.4894 1.0 "forward current in uA"
    near [expr {[measure::npn_current $deck nx=2 2.6 0 0] * 1e12}] 41.51 0.3 "leakage in pA"
}

# xq1 (Nx=1) at Vbe 0.72 V carries 172.52 uA, the third answer of tests/cases/npn_bias_hand.sp. xdut.xq (Nx=2)
# carries less with 40 mV less Vbe and more with 10 mV less (110.5 and 262.2 uA).
check sample_currents_largest_first {
    set deck [kit_deck npn_bias_run.sp]
    set devices [measure::npn_list $deck 1]
    foreach vbe {0.68 0.71} order {{xq1 xdut.xq} {xdut.xq xq1}} {
        set samples [list [list xdut.xq 1e-9 2.1 [expr {0.3 + $vbe}] 0.3] {xq1 2e-9 2.1 1.02 0.3}]
        set currents [measure::sample_currents $deck $devices $samples]
        same [lmap entry $currents {lindex $entry 1}] $order "order at $vbe V"
        near [expr {[lindex [lsearch -index 1 -inline $currents xq1] 0] * 1e6}] 172.5 1.0 "current of xq1 in uA"
    }
    refuses {measure::sample_currents $deck $devices {{xq9 1e-9 2.1 1.02 0.3}}} "*no npn13G2 xq9*"
}

check npn_current_without_ngspice {
    set deck [kit_deck npn_bias_run.sp]
    set path $::env(PATH)
    set ::env(PATH) [scratch]
    set status [catch {measure::npn_current $deck nx=2 2.1 1.02 0.3} message]
    set ::env(PATH) $path
    if {!$status || ![string match "*ngspice failed*" $message]} {
        error "ran without ngspice: $message"
    }
}

check npn_current_ngspice_error {
    refuses {measure::npn_current [kit_deck npn_bias_no_section.sp] nx=2 2.1 1.02 0.3} "*ngspice failed*hbt_nonesuch*"
}

check npn_current_garbled_input {
    set deck [kit_deck npn_bias_run.sp]
    refuses {measure::npn_current [kit_deck npn_bias_no_temp.sp] nx=2 2.1 1.02 0.3} "*0 .temp lines*"
    refuses {measure::npn_current $deck nx={n} 2.1 1.02 0.3} "*'nx={n}' is not a plain value*"
    refuses {measure::npn_current $deck nx=2 2.1 1.02x 0.3} "*not a finite number*"
    refuses {measure::npn_current [file join $cases none.sp] nx=2 2.1 1.02 0.3} "*no deck*"
}

check collector_current_printout {
    near [measure::collector_current "Note: done\ncollector_current = 3.474894e-04\n"] 3.474894e-04 1e-12 "current"
    refuses {measure::collector_current "No. of Data Rows : 1\n"} "*no collector current*"
    refuses {measure::collector_current "collector_current = nan\n"} "*not a finite number*"
    refuses {measure::collector_current "Error: no such vector\ncollector_current = 1e-4\n"} "*ngspice reported*"
}

# pd edges of the transition bench

proc pd_wave {levels} {
    set times {}
    set values {}
    set t 0.0
    foreach level $levels {
        lappend times $t
        lappend values $level
        set t [expr {$t + 1e-9}]
    }
    return [list $times $values]
}

check pd_edges_known {
    lassign [pd_wave {0 0 2.5 2.5 2.5 0 0 2.5 0 0}] times values
    set edges [measure::pd_edges $times $values]
    same [llength $edges] 4 "edge count"
    foreach edge $edges expected {2e-9 5e-9 7e-9 8e-9} {
        near $edge $expected 1e-18 "edge"
    }
}

check pd_edges_half_level {
    # a pin that only reaches 1.2 V still has its edges at half of that
    lassign [pd_wave {0 0.5 1.2 1.2 0.5 0}] times values
    set edges [measure::pd_edges $times $values]
    foreach edge $edges expected {2e-9 4e-9} {
        near $edge $expected 1e-18 "edge"
    }
}

check pd_edges_starts_high {
    lassign [pd_wave {2.5 2.5 0 0}] times values
    refuses {measure::pd_edges $times $values} "*does not start converting*"
}

check pd_edges_ends_high {
    lassign [pd_wave {0 2.5 0 2.5}] times values
    refuses {measure::pd_edges $times $values} "*must fall again*"
}

check pd_edges_never_rises {
    lassign [pd_wave {0 0.1 0.2 0}] times values
    refuses {measure::pd_edges $times $values} "*never rises*"
}

# Held power-on over the two_npn devices (xq1 top1 base 0, xq2 top2 base xdut.xinner.mid): pd rises with the
# supply and falls between 3 and 4 ns, and only samples from the first one below half its level count
proc held_run {pd top1 top2 mid} {
    set count [llength $pd]
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$index * 1e-9}]
    }
    return [dict create time $times v(pd) $pd v(top1) $top1 v(top2) $top2 v(base) [lrepeat $count 0.0] \
        v(xdut.xinner.mid) $mid v(xdut.vmid) {0 0.2 0.4 0.6 0.8 0.9}]
}

check held_figures_second_device_after_release {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    # xq1 is highest before the release, xq2 after it
    set raw [held_run {0 1.2 2.5 2.5 0 0} {0 1.0 2.4 1.0 1.1 1.0} {0 0.5 1.0 1.9 2.0 1.2} {0 0.2 0.3 0.3 0.4 0.4}]
    set figures [measure::held_figures $raw $devices]
    near [dict get $figures release] 4e-9 1e-18 "release"
    near [dict get $figures vmid] 0.8 1e-12 "vmid at release"
    lassign [dict get $figures vce] value device when
    near $value 1.6 1e-12 "largest Vce after release"
    same $device xdut.xinner.xq2 "device"
    near $when 4e-9 1e-18 "time"
}

check held_figures_first_device_after_release {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    # xq2 is highest before the release, xq1 after it
    set raw [held_run {0 1.2 2.5 2.5 0 0} {0 1.0 1.0 1.2 1.8 1.0} {0 0.5 2.4 1.0 1.1 1.2} {0 0.2 0.3 0.3 0.4 0.4}]
    lassign [dict get [measure::held_figures $raw $devices] vce] value device when
    near $value 1.8 1e-12 "largest Vce after release"
    same $device xdut.xq1 "device"
    near $when 4e-9 1e-18 "time"
    lassign [dict get [measure::held_figures $raw $devices] terminal] value device terminal
    near $value 0.0 1e-12 "lowest terminal after release"
}

check held_figures_second_release {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [held_run {0 2.5 0 2.5 0 0} {0 1 1 1 1 1} {0 1 1 1 1 1} {0 0 0 0 0 0}]
    refuses {measure::held_figures $raw $devices} "*fall once*"
}

check held_figures_not_empty_at_start {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [held_run {0 1.2 2.5 2.5 0 0} {0.3 1 1 1 1 1} {0 1 1 1 1 1} {0 0 0 0 0 0}]
    refuses {measure::held_figures $raw $devices} "*does not start from zero*"
}

check held_figures_no_pd {
    set devices [measure::npn_list [file join $cases two_npn.sp]]
    set raw [held_run {0 1.2 2.5 2.5 0 0} {0 1 1 1 1 1} {0 1 1 1 1 1} {0 0 0 0 0 0}]
    dict unset raw v(pd)
    refuses {measure::held_figures $raw $devices} "*no vector v(pd)*"
}

# The entry bench: pd rises at 2 ns and stays high; the channel draws `drawn` (A), so i(vvcc) is its negative.
proc entry_run {pd drawn} {
    set times {}
    for {set index 0} {$index < [llength $pd]} {incr index} {
        lappend times [expr {$index * 1e-9}]
    }
    return [dict create time $times v(pd) $pd i(vvcc) [lmap value $drawn {expr {-$value}}]]
}

check entry_figures_mean_and_late_peak {
    # 1 mA while the window runs before the mean starts at 6 ns; from there 2, 3, 2, 2, 5 uA
    set raw [entry_run {0 0 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5} {1e-6 1e-6 1e-3 1e-3 1e-3 1e-3 2e-6 3e-6 2e-6 2e-6 5e-6}]
    set figures [measure::entry_figures $raw 4e-9]
    near [dict get $figures rise] 2e-9 1e-18 "pd rise"
    # (2.5 + 2.5 + 2 + 3.5) / 4 uA
    near [dict get $figures mean] 2.625e-6 1e-12 "mean current"
    near [dict get $figures peak] 5e-6 1e-12 "largest current"
}

check entry_figures_early_peak {
    set raw [entry_run {0 0 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5} {1e-6 1e-6 1e-3 1e-3 1e-3 1e-3 7e-6 3e-6 2e-6 2e-6 1e-6}]
    set figures [measure::entry_figures $raw 4e-9]
    # (5 + 2.5 + 2 + 1.5) / 4 uA
    near [dict get $figures mean] 2.75e-6 1e-12 "mean current"
    near [dict get $figures peak] 7e-6 1e-12 "largest current"
}

check entry_figures_pd_falls_again {
    set raw [entry_run {0 0 2.5 2.5 2.5 0 0 2.5 2.5 2.5 2.5} [lrepeat 11 1e-6]]
    refuses {measure::entry_figures $raw 4e-9} "*rise once*"
}

check entry_figures_mean_before_rise {
    set raw [entry_run {0 0 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5} [lrepeat 11 1e-6]]
    refuses {measure::entry_figures $raw 9e-9} "*does not start after*"
}

check entry_figures_not_converting_at_start {
    set raw [entry_run {2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5} [lrepeat 11 1e-6]]
    refuses {measure::entry_figures $raw 4e-9} "*does not start converting*"
}

check entry_figures_no_supply_current {
    set raw [entry_run {0 0 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5 2.5} [lrepeat 11 1e-6]]
    dict unset raw i(vvcc)
    refuses {measure::entry_figures $raw 4e-9} "*no vector i(vvcc)*"
}

# Gain steps and the lna tables

check steps_smallest_first {
    same [measure::steps {0 0.5 3 6}] {0.5 0} "smallest step at the start"
}

check steps_smallest_last {
    same [measure::steps {0 3 6 6.5}] {0.5 2} "smallest step at the end"
}

check steps_falling_is_negative {
    same [measure::steps {0 2 1.5 4}] {-0.5 1} "a fall"
}

# Writes lna_code0.txt to lna_code15.txt with a gain of 20 log(code/15) + 15 dB, a pin gain with 0.2 dB of ripple,
# an EMF gain with a 1 dB slope, and S11 of -10 dB apart from code 3 at 12 GHz.
proc lna_tables {folder {skip -1} {garble -1}} {
    for {set code 0} {$code < 16} {incr code} {
        if {$code == $skip} {
            continue
        }
        set channel [open [file join $folder lna_code$code.txt] w]
        puts $channel " frequency gpin_db gemf_db s11_re s11_im"
        for {set step 0} {$step <= 100} {incr step} {
            set f [expr {2e9 + $step * 0.1e9}]
            set base [expr {$code == 0 ? -40.0 : 20 * log10($code / 15.0) + 15.0}]
            set gpin [expr {$base + 0.1 * sin($step / 5.0)}]
            set gemf [expr {$base - ($f - 2e9) / 10e9}]
            set s11 [expr {pow(10, -10 / 20.0)}]
            if {$code == 3 && $step == 100} {
                set s11 [expr {pow(10, -6 / 20.0)}]
            }
            if {$code == $garble && $step == 50} {
                puts $channel "$f $gpin"
                continue
            }
            puts $channel "$f $gpin $gemf $s11 0.0"
        }
        close $channel
    }
}

check lna_figures_known {
    set folder [file join [scratch] lna_known]
    file mkdir $folder
    lna_tables $folder
    set figures [measure::lna_figures $folder]
    near [dict get $figures range_db] [expr {20 * log10(15)}] 1e-9 "range from code 1 to 15"
    near [dict get $figures flatness_db] 1.0 1e-9 "flatness, the EMF gain's slope"
    near [dict get $figures s11_max_db] -6.0 1e-9 "largest S11"
    near [dict get $figures s11_shift] [expr {pow(10, -6 / 20.0) - pow(10, -10 / 20.0)}] 1e-9 "largest S11 change"
    near [dict get $figures step_min_db] [expr {20 * log10(15 / 14.0)}] 1e-9 "smallest step, code 14 to 15"
    same [dict get $figures step_min_code] 14 "code of the smallest step"
}

check lna_figures_missing_code {
    set folder [file join [scratch] lna_missing]
    file mkdir $folder
    lna_tables $folder 9
    refuses {measure::lna_figures $folder} "*no table*lna_code9.txt*"
}

check lna_figures_garbled_row {
    set folder [file join [scratch] lna_garbled]
    file mkdir $folder
    lna_tables $folder -1 4
    refuses {measure::lna_figures $folder} "*columns*"
}

# Settling of a tail

proc tail_current {tau} {
    # a step at 10 ns settling with the given time constant, with ripple at 3 GHz
    return [sampled 300e-9 [format {expr {$t < 10e-9 ? 0.0 : 1e-3 * (1 - exp(-($t - 10e-9) / %s)) * (1 + 0.01 * sin(2 * acos(-1) * 3e9 * $t))}} $tau]]
}

check settle_known_time_constant {
    lassign [tail_current 20e-9] times values
    # within 2% after tau ln 50 = 78.2 ns; the one-period average trails by half a period
    near [expr {[measure::settle $times $values 10e-9 1e-9 0.02] * 1e9}] 78.7 1.0 "settling time in ns"
}

check settle_twice_the_time_constant {
    lassign [tail_current 40e-9] times values
    near [expr {[measure::settle $times $values 10e-9 1e-9 0.02] * 1e9}] 157.0 1.5 "settling time in ns"
}

check settle_run_too_short {
    lassign [tail_current 20e-9] times values
    refuses {measure::settle $times $values 299.5e-9 1e-9 0.02} "*too short*"
}

check tails_list_read {
    set path [file join [scratch] tails.txt]
    set channel [open $path w]
    puts $channel "# name and the two ends of its resistor\nmixer xdut.xmixer.tail 0\nbuffer_p if_p xdut.xbuffer.footer_p"
    close $channel
    same [measure::tails $path] {mixer xdut.xmixer.tail 0 buffer_p if_p xdut.xbuffer.footer_p} "tails"
}

check tails_list_garbled {
    set path [file join [scratch] tails_garbled.txt]
    set channel [open $path w]
    puts $channel "mixer xdut.xmixer.tail"
    close $channel
    refuses {measure::tails $path} "*is not 'name node node'*"
    set channel [open $path w]
    puts $channel "# nothing but a comment"
    close $channel
    refuses {measure::tails $path} "*names no tail*"
}

# Tails at the end of a power-on run against the operating point

proc flat_run {a b} {
    return [dict create time {0 1e-9 2e-9 3e-9} v(tail_a) [lrepeat 4 $a] v(tail_b_high) [lrepeat 4 $b] v(tail_b_low) {0 0 0 0}]
}

set two_tails {tail_a tail_a 0 tail_b tail_b_high tail_b_low}

check tail_errors_known {
    set raw [measure::read_raw [file join $cases startup_run.txt]]
    set reference [measure::read_raw [file join $cases startup_reference.txt]]
    lassign [measure::tail_errors $raw $reference $two_tails 2e-9] worst tail all
    near $worst 3.0 1e-9 "largest error in percent"
    same $tail tail_b "worst tail"
    near [dict get $all tail_a] 1.0 1e-9 "error of tail_a"
}

check tail_errors_worst_first_or_last {
    set reference [flat_run 1.0 0.5]
    set tails_reversed {tail_b tail_b_high tail_b_low tail_a tail_a 0}
    # tail_a 4 % high, tail_b 2 % low; then tail_a 1 % low, tail_b 6 % high
    foreach {a b tails expected error} [list 1.04 0.49 $two_tails tail_a 4.0 1.04 0.49 $tails_reversed tail_a 4.0 \
            0.99 0.53 $two_tails tail_b 6.0 0.99 0.53 $tails_reversed tail_b 6.0] {
        lassign [measure::tail_errors [flat_run $a $b] $reference $tails 1e-9] worst tail
        near $worst $error 1e-9 "largest error"
        same $tail $expected "worst tail"
    }
}

check tail_errors_missing_node {
    refuses {measure::tail_errors [flat_run 1.0 0.5] [flat_run 1.0 0.5] {tail_c tail_c 0} 1e-9} "*no vector v(tail_c)*"
}

check tail_errors_dead_reference {
    refuses {measure::tail_errors [flat_run 1.0 0.5] [flat_run 1.0 0.0] $two_tails 1e-9} "*no current*"
}

check tail_errors_window_too_long {
    refuses {measure::tail_errors [flat_run 1.0 0.5] [flat_run 1.0 0.5] $two_tails 5e-9} "*not the window*"
}

check tail_errors_no_tails {
    refuses {measure::tail_errors [flat_run 1.0 0.5] [flat_run 1.0 0.5] {} 1e-9} "*no tail*"
}

# Deck parameters

check deck_params_plain_numbers {
    set folder [scratch]
    set path [file join $folder params.sp]
    set channel [open $path w]
    puts $channel "title\n.param rf_ghz=7 win_a_start=3e-9\n.param pin_dbm = -40 window=3n\n.end"
    close $channel
    set params [measure::deck_params $path]
    near [measure::param $params rf_ghz] 7 0 "rf_ghz"
    near [measure::param $params pin_dbm] -40 0 "pin_dbm"
    refuses {measure::param $params window} "*not a plain number*"
    refuses {measure::param $params if_hz} "*no .param if_hz*"
}

# Loop kicks

# Second-order step of 1 mV on 1.2 V at 1 ns, 0.5 GHz natural frequency; a negative step for a falling node
proc second_order {zeta {stop 40e-9} {step 1e-3}} {
    set root [expr {sqrt(1 - $zeta * $zeta)}]
    return [sampled $stop [format {
        set x [expr {max(0.0, $t - 1e-9) * 2 * acos(-1) * 0.5e9}]
        expr {1.2 + %s * (1 - exp(-%s * $x) * (cos(%s * $x) + %s / %s * sin(%s * $x)))}
    } $step $zeta $root $zeta $root $root]]
}

proc first_order {tau {stop 100e-9}} {
    return [sampled $stop [format {expr {1.2 + 1e-3 * (1 - exp(-max(0.0, $t - 1e-9) / %s))}} $tau]]
}

# Ring-down of first_order, whose final value is still e^-9.9 short of the step at 100 ns
proc first_order_ringdown {tau} {
    set short [expr {exp(-99e-9 / $tau)}]
    return [expr {$tau * 1e9 * -log(0.02 + 0.98 * $short)}]
}

proc decay_ratio {zeta} {
    return [expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta * $zeta))}]
}

proc kick_file {path times values} {
    set channel [open $path w]
    puts $channel " time voltage"
    foreach t $times value $values {
        puts $channel [format " %.12e %.12e" $t $value]
    }
    close $channel
}

check kick_ring_light_damping {
    lassign [second_order 0.2] times values
    set response [measure::kick_response $times $values 1e-9]
    near [dict get $response ring_pct] [decay_ratio 0.2] 0.2 "ring at zeta 0.2"
    near [dict get $response overshoot_pct] [decay_ratio 0.2] 0.2 "overshoot at zeta 0.2"
}

check kick_ring_half_damping {
    lassign [second_order 0.5] times values
    near [dict get [measure::kick_response $times $values 1e-9] ring_pct] [decay_ratio 0.5] 0.2 "ring at zeta 0.5"
}

check kick_ring_falling_step {
    lassign [second_order 0.36 40e-9 -1e-3] times values
    set response [measure::kick_response $times $values 1e-9]
    near [dict get $response ring_pct] [decay_ratio 0.36] 0.2 "ring of a falling step at zeta 0.36"
    near [dict get $response ring_pct] 29.75 0.2 "ring at zeta 0.36"
    near [expr {([dict get $response final] - [dict get $response initial]) * 1e3}] -1.0 1e-6 "step in mV"
}

check kick_ring_small_overshoot_is_none {
    # zeta 0.8 overshoots by 1.5 %, under the 2 % that counts
    lassign [second_order 0.8] times values
    set response [measure::kick_response $times $values 1e-9]
    near [dict get $response overshoot_pct] [decay_ratio 0.8] 0.1 "overshoot at zeta 0.8"
    near [dict get $response ring_pct] 0.0 0 "ring at zeta 0.8"
}

check kick_ring_resistive_jump_then_decay {
    # 1.39 mV at once across the series resistor, a peak near 1.57 mV, then a fall to 1.038 mV without crossing it
    lassign [sampled 80e-9 {expr {$t <= 1e-9 ? 1.2 : 1.2 + 1e-3 * (1.038 + 0.7 * exp(-($t - 1e-9) / 5e-9) - 0.348 * exp(-($t - 1e-9) / 0.5e-9))}}] times values
    set response [measure::kick_response $times $values 1e-9]
    near [dict get $response ring_pct] 0.0 0 "ring"
    near [dict get $response overshoot_pct] 50.8 0.3 "overshoot"
    # the slow term falls to 2 % of the step after 5 ln(0.7 / 0.02076) ns
    near [expr {[dict get $response ringdown] * 1e9}] 17.59 0.05 "ring-down in ns"
}

check kick_ring_resistive_jump_with_dip {
    set columns [measure::read_columns [file join $cases kick_jump.txt] {time voltage}]
    set response [measure::kick_response [dict get $columns time] [dict get $columns voltage] 1e-9]
    # peak 1.600 mV, dip to 1.012 mV, final 1.038 mV
    near [dict get $response ring_pct] [expr {100 * 0.026 / 0.562}] 1e-6 "ring"
    near [dict get $response overshoot_pct] [expr {100 * 0.562 / 1.038}] 1e-6 "overshoot"
    near [expr {[dict get $response ringdown] * 1e9}] 4.0 1e-9 "ring-down in ns"
}

check kick_ringdown_first_order {
    lassign [first_order 10e-9] times values
    set response [measure::kick_response $times $values 1e-9]
    near [expr {[dict get $response ringdown] * 1e9}] [first_order_ringdown 10e-9] 0.01 "ring-down in ns"
    near [dict get $response ring_pct] 0.0 0 "ring"
    near [dict get $response overshoot_pct] 0.0 0 "overshoot"
}

check kick_not_settled_in_the_run {
    lassign [first_order 25e-9] times values
    refuses {measure::kick_response $times $values 1e-9} "*last quarter*"
}

check kick_no_step {
    refuses {measure::kick_response {0 1 2 3 4 5 6 7 8 9 10 11 12} [lrepeat 13 1.2] 0.5} "*no scale*"
}

check kick_no_sample_before {
    lassign [first_order 10e-9] times values
    refuses {measure::kick_response $times $values -1e-9} "*no sample before*"
}

# Two nodes, each the worst of one figure, in both orders
proc kick_pair {folder first second} {
    file mkdir $folder
    foreach node {v_on vb_mix} response [list $first $second] {
        kick_file [file join $folder kick_$node.txt] {*}$response
    }
}

check kick_worst_of_two_nodes {
    set ringing [second_order 0.2 100e-9]
    set slow [first_order 10e-9]
    foreach order {0 1} ring_node {v_on vb_mix} slow_node {vb_mix v_on} {
        set folder [file join [scratch] kick_order$order]
        if {$order} {
            kick_pair $folder $slow $ringing
        } else {
            kick_pair $folder $ringing $slow
        }
        set figures [measure::kick_figures $folder {v_on vb_mix} 1e-9 100e-9]
        lassign [dict get $figures worst ring_pct] value node
        near $value [decay_ratio 0.2] 0.2 "largest ring"
        same $node $ring_node "node of the largest ring"
        lassign [dict get $figures worst ringdown] value node
        near [expr {$value * 1e9}] [first_order_ringdown 10e-9] 0.01 "longest ring-down in ns"
        same $node $slow_node "node of the longest ring-down"
        near [dict get $figures nodes $slow_node ring_pct] 0.0 0 "ring of the slow node"
    }
}

check kick_missing_waveform {
    set folder [file join [scratch] kick_order0]
    refuses {measure::kick_figures $folder {v_on vb_ce} 1e-9 100e-9} "*no waveform*kick_vb_ce.txt*"
}

check kick_run_cut_short {
    set folder [file join [scratch] kick_order0]
    refuses {measure::kick_figures $folder {v_on vb_mix} 1e-9 120e-9} "*before the run's end*"
}

check kick_garbled_waveform {
    refuses {measure::kick_figures $cases garbled 1e-9 80e-9} "*'1.2oops' is not a number*"
    refuses {measure::kick_figures $cases cut 1e-9 80e-9} "*has 1 columns*"
}

check kick_not_a_number {
    refuses {measure::kick_figures $cases nan 1e-9 80e-9} "*not a finite number*"
}

check kick_too_few_points {
    refuses {measure::kick_figures $cases short 1e-9 4e-9} "*too few*"
}

# Two-port stability

check mu_matched_attenuator {
    # 6 dB matched pad: mu = 1 / |S21|^2
    near [measure::mu {0 0} {0.5 0} {0.5 0} {0 0}] 4.0 1e-12 "mu"
}

check mu_series_resistor {
    # R equal to the reference: S11 = S22 = 1/3, S21 = S12 = 2/3, on the edge of unconditional stability
    set third [expr {1 / 3.0}]
    set two_thirds [expr {2 / 3.0}]
    near [measure::mu [list $third 0] [list $two_thirds 0] [list $two_thirds 0] [list $third 0]] 1.0 1e-12 "mu"
}

check mu_complex_known {
    # S11 = 0.3 + 0.4j, S12 = 0.1, S21 = 2, S22 = 0.2j: delta = -0.28 + 0.06j, |S22 - conj(S11) delta| = sqrt(0.0085)
    near [measure::mu {0.3 0.4} {0.1 0} {2 0} {0 0.2}] [expr {0.75 / (sqrt(0.0085) + 0.2)}] 1e-12 "mu"
}

check mu_unstable {
    # matched, with a loop gain |S12 S21| of 2
    near [measure::mu {0 0} {0.5 0} {4 0} {0 0}] 0.5 1e-12 "mu"
    # |S11| above 1 makes mu negative: (1 - 1.44) / |0.3 - 1.2 * 0.36|
    near [measure::mu {1.2 0} {0 0} {0 0} {0.3 0}] [expr {-0.44 / 0.132}] 1e-9 "mu"
}

check s_matrix_of_a_tee_pad {
    # 6 dB tee at 100 ohm: 33.3 ohm arms and 133.3 ohm shunt, 10 mA into each port in turn; the first run turned
    # by 90 degrees
    set z11 [expr {500 / 3.0}]
    set z21 [expr {400 / 3.0}]
    set first [list [list 0 [expr {$z11 * 0.01}]] {0 0.01} [list 0 [expr {$z21 * 0.01}]] {0 0}]
    set second [list [list [expr {$z21 * 0.01}] 0] {0 0} [list [expr {$z11 * 0.01}] 0] {0.01 0}]
    lassign [measure::s_matrix $first $second 100.0] s11 s12 s21 s22
    foreach value [list $s11 $s22] name {S11 S22} {
        near [measure::magnitude $value] 0.0 1e-12 "|$name|"
    }
    foreach value [list $s12 $s21] name {S12 S21} {
        near [lindex $value 0] 0.5 1e-12 "real part of $name"
        near [lindex $value 1] 0.0 1e-12 "imaginary part of $name"
    }
}

check s_matrix_runs_alike {
    set run {{1 0} {0.01 0} {0.8 0} {0 0}}
    refuses {measure::s_matrix $run $run 100.0} "*do not span*"
}

# tests/cases/stability, at 1, 2, 4 and 8 GHz: differentially, code 0 is a 6 dB pad (mu 4) at 1 GHz and a 12 dB
# pad (mu 16) above, and code 1 is the 6 dB pad but for the amplifier of mu_unstable at 2 GHz. In common mode,
# code 0 is the 12 dB pad but for the 6 dB pad at 4 GHz, and code 1 is the 12 dB pad throughout. Every pin also
# carries the other mode, which the port must cancel.
check stability_known_two_ports {
    set figures [measure::stability_figures [file join $cases stability] {0 1}]
    foreach {code mode value frequency} {0 differential 4 1e9 0 common 4 4e9 1 differential 0.5 2e9 1 common 16 1e9} {
        lassign [dict get $figures each [list $code $mode]] found at
        near $found $value 1e-6 "mu of code $code, $mode"
        near $at $frequency 0 "frequency of the lowest mu of code $code, $mode"
    }
    same [lrange [dict get $figures worst differential] 1 2] {1 2000000000} "code and frequency, differential"
    same [lrange [dict get $figures worst common] 1 2] {0 4000000000} "code and frequency, common mode"
    near [lindex [dict get $figures worst differential] 0] 0.5 1e-6 "lowest differential mu"
    near [lindex [dict get $figures worst common] 0] 4 1e-6 "lowest common-mode mu"
    lassign [dict get $figures gain_worst differential] value code frequency
    near $value 0.5 1e-6 "lowest differential mu with gain"
    same [list $code $frequency] {1 2000000000} "code and frequency with gain, differential"
    same [dict get $figures gain_worst common] {{} {} {}} "common-mode gain band"
}

check stability_codes_swapped {
    set folder [file join [scratch] stability_swapped]
    file mkdir $folder
    foreach path [glob [file join $cases stability stability_code*.txt]] {
        set name [file tail $path]
        set swapped [string map {code0_ code1_ code1_ code0_} $name]
        file copy -force $path [file join $folder $swapped]
    }
    set figures [measure::stability_figures $folder {0 1}]
    same [lrange [dict get $figures worst differential] 1 2] {0 2000000000} "code and frequency, differential"
    same [lrange [dict get $figures worst common] 1 2] {1 4000000000} "code and frequency, common mode"
    same [lrange [dict get $figures gain_worst differential] 1 2] {0 2000000000} "code and frequency with gain"
}

# The figures as the bench prints them, with codes 2 to 15 copies of code 0
check stability_printed_figures {
    set folder [file join [scratch] stability_printed]
    file mkdir $folder
    foreach path [glob [file join $cases stability stability_code*.txt]] {
        file copy -force $path $folder
    }
    foreach path [glob [file join $cases stability stability_code0_*.txt]] {
        for {set code 2} {$code < 16} {incr code} {
            file copy -force $path [file join $folder [string map [list code0_ code${code}_] [file tail $path]]]
        }
    }
    set output [exec [info nameofexecutable] [file join $here .. benches measure.tcl] stability -dir $folder]
    foreach {name value} {mu_min 0.5 mu_min_ghz 2 mu_cm_min 4 mu_cm_min_ghz 4 mu_min_gain 0.5 mu_min_gain_ghz 2} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> found]} {
            error "no figure $name in '$output'"
        }
        near $found $value 1e-6 $name
    }
    if {[regexp -line {^mu_cm_min_gain} $output] || ![string match "*no common-mode gain*" $output]} {
        error "the common-mode gain band is not reported as empty in '$output'"
    }
}

# tests/cases/stability_top, at 1 and 2 GHz only: code 0 is passive, and its common-mode mu is lowest at the top of
# the run; code 1 differentially is the amplifier of mu_unstable at the top
check stability_passive_at_the_top {
    set figures [measure::stability_figures [file join $cases stability_top] {0}]
    lassign [dict get $figures each {0 common}] value frequency gain_value gain_frequency
    near $value 4.0 1e-6 "common-mode mu of code 0"
    same [list $frequency $gain_value $gain_frequency] {2000000000 {} {}} "where, and the gain band"
    same [dict get $figures gain_worst common] {{} {} {}} "common-mode gain band"
}

check stability_gain_at_the_top {
    refuses {measure::stability_figures [file join $cases stability_top] {0 1}} \
        "code 1, differential mode: the two-port still has gain at 2 GHz*"
}

check gain_bound_known {
    near [measure::gain_bound {0 0} {0.5 0} {0.5 0} {0 0}] 0.25 1e-12 "6 dB pad"
    near [measure::gain_bound {0 0} {0.5 0} {4 0} {0 0}] 16.0 1e-12 "amplifier"
    # a lossless reciprocal line: |S21| = 1 with S11 = S22 = 0
    near [measure::gain_bound {0 0} {0 1} {0 1} {0 0}] 1.0 1e-12 "line"
    # unequal reflections in either place
    near [measure::gain_bound {0.9 0} {0 0} {0 0} {0.3 0}] 0.81 1e-12 "S11 above S22"
    near [measure::gain_bound {0.3 0} {0 0} {0 0} {0 0.9}] 0.81 1e-12 "S22 above S11"
}

check stability_missing_code {
    refuses {measure::stability_figures [file join $cases stability] {0 7}} "*no table*stability_code7_differential_drive1.txt*"
}

check stability_runs_at_other_frequencies {
    set folder [file join [scratch] stability_frequencies]
    file mkdir $folder
    foreach path [glob [file join $cases stability stability_code0_*.txt]] {
        file copy -force $path $folder
    }
    set path [file join $folder stability_code0_common_drive2.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {" 2000000000 " " 3000000000 "} $text]
    close $channel
    refuses {measure::stability_figures $folder {0}} "*different frequencies*"
}

check stability_garbled_tables {
    refuses {measure::read_complex [file join $cases stability_garbled.txt] {v(rf_p)}} "*'x0.2'*not a finite number*"
    refuses {measure::read_complex [file join $cases stability_nan.txt] {v(rf_p)}} "*'-nan'*not a finite number*"
    refuses {measure::read_complex [file join $cases stability_unpaired.txt] {v(rf_p)}} "*no imaginary part*"
    refuses {measure::read_complex [file join $cases stability stability_code0_common_drive1.txt] {v(rf_q)}} "*no column v(rf_q)*"
}

source [file join $here noise.tcl]
source [file join $here linearity.tcl]

file delete -force [scratch]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
