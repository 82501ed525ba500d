#!/usr/bin/env tclsh
# Figures of the Pegrin benches that plain .meas can't give: tones in a transient, the worst npn13G2,
# settling of the tails and the gain steps over codes. Each bench's post command calls one entry point.

namespace eval measure {
    # Kit subcircuits that are leaves here; any other name must be defined in the netlist.
    variable kit_cells {npn13g2 sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos rppd rsil rhigh cap_cmim
        cap_rfcmim cparasitic}
}

proc measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

# ngspice raw files

proc measure::read_raw {path {wanted {}}} {
    if {![file readable $path]} {
        fail "no raw file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set names {}
    set points -1
    set variables -1
    set flags ""
    set offset 0
    set format ""
    while {1} {
        set end [string first "\n" $data $offset]
        if {$end < 0} {
            fail "$path: header ends before its data"
        }
        set line [string trimright [string range $data $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
        } elseif {[regexp {^No\. Variables:\s*(\d+)} $line -> variables]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
        } elseif {$line eq "Variables:"} {
            for {set index 0} {$index < $variables} {incr index} {
                set end [string first "\n" $data $offset]
                if {$end < 0} {
                    fail "$path: variable list cut short"
                }
                set fields [string range $data $offset [expr {$end - 1}]]
                set offset [expr {$end + 1}]
                if {[llength $fields] < 3 || [lindex $fields 0] != $index} {
                    fail "$path: garbled variable line '$fields'"
                }
                lappend names [string tolower [lindex $fields 1]]
            }
        } elseif {$line eq "Binary:" || $line eq "Values:"} {
            set format $line
            break
        }
    }
    if {$variables < 1 || $points < 1 || [llength $names] != $variables} {
        fail "$path: header lacks its variables or points"
    }
    if {![string match *real* $flags] || [string match *complex* $flags]} {
        fail "$path: only real (transient) data is read, not '$flags'"
    }

    if {$wanted eq ""} {
        set wanted $names
    }
    set columns {}
    foreach name $wanted {
        set index [lsearch -exact $names [string tolower $name]]
        if {$index < 0} {
            fail "$path: no vector $name"
        }
        lappend columns $index
    }

    set result [dict create]
    foreach name $wanted {
        dict set result [string tolower $name] {}
    }
    if {$format eq "Binary:"} {
        set size [expr {8 * $variables}]
        if {[string length $data] - $offset < $size * $points} {
            fail "$path: binary data cut short ([expr {[string length $data] - $offset}] of [expr {$size * $points}] bytes)"
        }
        set lists [lrepeat [llength $columns] {}]
        for {set point 0} {$point < $points} {incr point} {
            binary scan $data @[expr {$offset + $point * $size}]q$variables row
            set slot 0
            foreach index $columns {
                lset lists $slot end+1 [lindex $row $index]
                incr slot
            }
        }
        foreach name $wanted values $lists {
            dict set result [string tolower $name] $values
        }
    } else {
        set words [string map {"\n" " " "\t" " "} [string range $data $offset end]]
        set words [regexp -all -inline {\S+} $words]
        if {[llength $words] < ($variables + 1) * $points} {
            fail "$path: ascii data cut short"
        }
        set lists [lrepeat [llength $columns] {}]
        for {set point 0} {$point < $points} {incr point} {
            set base [expr {$point * ($variables + 1)}]
            if {[lindex $words $base] != $point} {
                fail "$path: point $point is out of order"
            }
            set slot 0
            foreach index $columns {
                set value [lindex $words [expr {$base + 1 + $index}]]
                if {![string is double -strict $value]} {
                    fail "$path: '$value' is not a number"
                }
                lset lists $slot end+1 $value
                incr slot
            }
        }
        foreach name $wanted values $lists {
            dict set result [string tolower $name] $values
        }
    }
    return $result
}

# Node names as ngspice writes them: v(0) and v(gnd) are ground and have no vector.
proc measure::vector {raw node} {
    set node [string tolower $node]
    if {$node in {0 gnd}} {
        return [lrepeat [llength [dict get $raw time]] 0.0]
    }
    set name "v($node)"
    if {![dict exists $raw $name]} {
        fail "no vector $name in the run's data"
    }
    return [dict get $raw $name]
}

# Tones

# Complex amplitude of x(t) at frequency f over [t0, t1], with x taken as piecewise linear between samples.
# The window must hold a whole number of periods of every tone that matters.
proc measure::tone {times values frequency t0 t1} {
    if {$t1 <= $t0 || $frequency <= 0} {
        fail "tone window $t0 to $t1 at $frequency Hz is empty"
    }
    if {[lindex $times 0] > $t0 || [lindex $times end] < $t1} {
        fail "the run covers [lindex $times 0] to [lindex $times end] s, not the window $t0 to $t1 s"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set ta [lindex $times [expr {$index - 1}]]
        set tb [lindex $times $index]
        if {$tb <= $t0 || $ta >= $t1 || $tb <= $ta} {
            continue
        }
        set xa [lindex $values [expr {$index - 1}]]
        set xb [lindex $values $index]
        set slope [expr {($xb - $xa) / ($tb - $ta)}]
        # clip the segment to the window
        if {$ta < $t0} {
            set xa [expr {$xa + $slope * ($t0 - $ta)}]
            set ta $t0
        }
        if {$tb > $t1} {
            set xb [expr {$xa + $slope * ($t1 - $ta)}]
            set tb $t1
        }
        # integral of (xa + slope (t - ta)) exp(-j omega t) dt from ta to tb, in closed form
        set ca [expr {cos($omega * $ta)}]
        set sa [expr {sin($omega * $ta)}]
        set cb [expr {cos($omega * $tb)}]
        set sb [expr {sin($omega * $tb)}]
        # exp(-j w t) = c - j s; antiderivative of exp(-j w t) is j exp(-j w t) / w
        set first_real [expr {($xb * $sb - $xa * $sa) / $omega}]
        set first_imaginary [expr {($xb * $cb - $xa * $ca) / $omega}]
        set second_real [expr {$slope * ($cb - $ca) / ($omega * $omega)}]
        set second_imaginary [expr {-$slope * ($sb - $sa) / ($omega * $omega)}]
        set real [expr {$real + $first_real + $second_real}]
        set imaginary [expr {$imaginary + $first_imaginary + $second_imaginary}]
    }
    set scale [expr {2.0 / ($t1 - $t0)}]
    # x = A cos(w t + phi) gives real = A cos(phi), imaginary = A sin(phi)
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

proc measure::magnitude {phasor} {
    lassign $phasor real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc measure::difference {raw positive negative} {
    set result {}
    foreach a [vector $raw $positive] b [vector $raw $negative] {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Peak amplitude to power in dBm, into a resistance
proc measure::dbm {amplitude resistance} {
    if {$amplitude <= 0} {
        return -300.0
    }
    return [expr {10 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

# Averages

proc measure::average {times values t0 t1} {
    set sum 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set ta [lindex $times [expr {$index - 1}]]
        set tb [lindex $times $index]
        if {$tb <= $t0 || $ta >= $t1 || $tb <= $ta} {
            continue
        }
        set xa [lindex $values [expr {$index - 1}]]
        set xb [lindex $values $index]
        set slope [expr {($xb - $xa) / ($tb - $ta)}]
        if {$ta < $t0} {
            set xa [expr {$xa + $slope * ($t0 - $ta)}]
            set ta $t0
        }
        if {$tb > $t1} {
            set xb [expr {$xa + $slope * ($t1 - $ta)}]
            set tb $t1
        }
        set sum [expr {$sum + 0.5 * ($xa + $xb) * ($tb - $ta)}]
    }
    if {[lindex $times 0] > $t0 || [lindex $times end] < $t1} {
        fail "the run covers [lindex $times 0] to [lindex $times end] s, not the window $t0 to $t1 s"
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Running integral of a piecewise-linear signal, one value a sample
proc measure::integral {times values} {
    set sum 0.0
    set result [list 0.0]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set previous [expr {$index - 1}]
        set sum [expr {$sum + 0.5 * ([lindex $values $previous] + [lindex $values $index]) * ([lindex $times $index] - [lindex $times $previous])}]
        lappend result $sum
    }
    return $result
}

# The running integral at time t, by bisection and the exact area of the linear piece
proc measure::integral_at {times values sums t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        fail "time $t s lies outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set xa [lindex $values $low]
    set xb [lindex $values $high]
    set fraction [expr {$tb > $ta ? ($t - $ta) / ($tb - $ta) : 0.0}]
    set xt [expr {$xa + $fraction * ($xb - $xa)}]
    return [expr {[lindex $sums $low] + 0.5 * ($xa + $xt) * ($t - $ta)}]
}

# Settling: the last time the signal, averaged over one period, is more than a share off its final average.
# Returns that time less the start (0 when it never was off after the start).
proc measure::settle {times values start period share} {
    set stop [lindex $times end]
    if {$stop - $start < 2 * $period} {
        fail "the run ends [expr {($stop - $start) * 1e9}] ns after the start, too short to settle"
    }
    set sums [integral $times $values]
    set final [expr {([lindex $sums end] - [integral_at $times $values $sums [expr {$stop - $period}]]) / $period}]
    if {$final == 0} {
        fail "the final value is zero, so no share of it can be judged"
    }
    set limit [expr {abs($share * $final)}]
    # a running average over one period, on a grid of a twentieth of a period
    set step [expr {$period / 20.0}]
    set last $start
    set count [expr {int(floor(($stop - $period - $start) / $step))}]
    set before [integral_at $times $values $sums $start]
    for {set index 1} {$index <= $count + 20} {incr index} {
        set t [expr {$start + $index * $step}]
        if {$t > $stop} {
            break
        }
        set now [integral_at $times $values $sums $t]
        if {$index >= 20} {
            set earlier [integral_at $times $values $sums [expr {$t - $period}]]
            if {abs(($now - $earlier) / $period - $final) > $limit} {
                set last $t
            }
        }
    }
    return [expr {$last - $start}]
}

# Netlists: every npn13G2 in the circuit that a deck runs

proc measure::read_lines {path {seen {}}} {
    if {![file readable $path]} {
        fail "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* $}} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path: a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    # .include files, but not the kit's models
    set result {}
    set control 0
    foreach line $lines {
        set lower [string tolower $line]
        if {[string match .control* $lower]} {
            set control 1
        } elseif {[string match .endc* $lower]} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }
        if {[regexp -nocase {^\.inc(lude)?\s+"?([^"\s]+)"?} $line -> - name]} {
            if {[string match */libs.tech/* $name]} {
                continue
            }
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            set name [file normalize $name]
            if {$name in $seen} {
                continue
            }
            lappend seen $name
            lappend result {*}[read_lines $name $seen]
        } else {
            lappend result $line
        }
    }
    return $result
}

proc measure::npn_list {path} {
    set subcircuits [dict create]
    set top {}
    set current ""
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                fail "$path: .subckt [lindex $words 1] opens inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} {
                    break
                }
                lappend ports $word
            }
            dict set subcircuits $current [dict create ports $ports body {}]
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                fail "$path: .ends without .subckt"
            }
            set current ""
        } elseif {[string index $first 0] eq "x"} {
            if {$current eq ""} {
                lappend top $words
            } else {
                dict with subcircuits $current {
                    lappend body $words
                }
            }
        }
    }
    if {$current ne ""} {
        fail "$path: .subckt $current has no .ends"
    }
    set found {}
    foreach words $top {
        lappend found {*}[expand $subcircuits $words {} [dict create]]
    }
    return $found
}

# One instance line, under the hierarchy prefix, with the parent's node map. Returns {path c b e} of each npn.
proc measure::expand {subcircuits words prefix map} {
    variable kit_cells
    set name [lindex $words 0]
    set rest {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            break
        }
        lappend rest $word
    }
    set model [lindex $rest end]
    set nodes [lrange $rest 0 end-1]
    set mapped {}
    foreach node $nodes {
        if {$node in {0 gnd}} {
            lappend mapped 0
        } elseif {[dict exists $map $node]} {
            lappend mapped [dict get $map $node]
        } else {
            lappend mapped [expr {$prefix eq "" ? $node : "$prefix.$node"}]
        }
    }
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    if {$model eq "npn13g2"} {
        if {[llength $mapped] != 4} {
            fail "$path: an npn13G2 takes 4 nodes, not [llength $mapped]"
        }
        return [list [list $path {*}[lrange $mapped 0 2]]]
    }
    if {$model in $kit_cells} {
        return {}
    }
    if {![dict exists $subcircuits $model]} {
        fail "$path: no .subckt $model"
    }
    set ports [dict get $subcircuits $model ports]
    if {[llength $ports] != [llength $mapped]} {
        fail "$path: $model has [llength $ports] ports, the instance gives [llength $mapped]"
    }
    set inner [dict create]
    foreach port $ports node $mapped {
        dict set inner $port $node
    }
    set found {}
    foreach line [dict get $subcircuits $model body] {
        lappend found {*}[expand $subcircuits $line $path $inner]
    }
    return $found
}

# .save lines for the collector, base and emitter of every npn13G2 of a netlist
proc measure::save_lines {path} {
    set nodes {}
    foreach device [npn_list $path] {
        foreach node [lrange $device 1 3] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set lines {}
    foreach node $nodes {
        lappend lines ".save v($node)"
    }
    return $lines
}

# Largest terminal difference (collector-emitter or base-emitter) of any npn after a time: {value device}
proc measure::worst_npn {raw devices from terminal {absolute 0}} {
    if {![llength $devices]} {
        fail "no npn13G2 to judge"
    }
    set times [dict get $raw time]
    set best -1e99
    set worst ""
    foreach device $devices {
        lassign $device name collector base emitter
        set high [vector $raw [expr {$terminal eq "base" ? $base : $collector}]]
        set low [vector $raw $emitter]
        foreach t $times a $high b $low {
            if {$t < $from} {
                continue
            }
            set value [expr {$a - $b}]
            if {$absolute} {
                set value [expr {abs($value)}]
            }
            if {$value > $best} {
                set best $value
                set worst $name
            }
        }
    }
    if {$worst eq ""} {
        fail "no sample after $from s"
    }
    return [list $best $worst]
}

# Gain tables over codes

proc measure::read_table {path} {
    if {![file readable $path]} {
        fail "no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach name $header {
        dict set table $name {}
    }
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            fail "$path: '$line' has [llength $words] columns, the header [llength $header]"
        }
        foreach name $header word $words {
            if {![string is double -strict $word]} {
                fail "$path: '$word' is not a number"
            }
            dict lappend table $name $word
        }
    }
    if {[llength [dict get $table [lindex $header 0]]] < 2} {
        fail "$path: fewer than two rows"
    }
    return $table
}

proc measure::at_frequency {table column frequency} {
    foreach f [dict get $table frequency] value [dict get $table $column] {
        if {abs($f - $frequency) <= 1e-6 * $frequency} {
            return $value
        }
    }
    fail "no row at [expr {$frequency / 1e9}] GHz"
}

# Figures of the lna bench from lna_code0.txt to lna_code15.txt
proc measure::lna_figures {folder} {
    for {set code 0} {$code < 16} {incr code} {
        set tables($code) [read_table [file join $folder lna_code$code.txt]]
        foreach column {frequency gpin_db gemf_db s11_re s11_im} {
            if {![dict exists $tables($code) $column]} {
                fail "lna_code$code.txt has no column $column"
            }
        }
    }

    # flatness at code 15, from the pin voltage and from the source's EMF; the worse counts
    set flatness 0.0
    foreach column {gpin_db gemf_db} {
        set values {}
        foreach f [dict get $tables(15) frequency] value [dict get $tables(15) $column] {
            if {$f >= 2e9 * (1 - 1e-6) && $f <= 12e9 * (1 + 1e-6)} {
                lappend values $value
            }
        }
        if {[llength $values] < 2} {
            fail "code 15 has no rows from 2 to 12 GHz"
        }
        set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        dict set figures flatness_${column} $spread
        set flatness [expr {max($flatness, $spread)}]
    }
    dict set figures flatness_db $flatness

    # S11 over every code, and its largest change between two codes at one frequency
    set s11_max -1e99
    set shift 0.0
    for {set code 0} {$code < 16} {incr code} {
        foreach f [dict get $tables($code) frequency] real [dict get $tables($code) s11_re] imaginary [dict get $tables($code) s11_im] {
            if {$f < 2e9 * (1 - 1e-6) || $f > 12e9 * (1 + 1e-6)} {
                continue
            }
            set s11_max [expr {max($s11_max, 20 * log10(max(hypot($real, $imaginary), 1e-15)))}]
            for {set other 0} {$other < $code} {incr other} {
                set real_other [at_frequency $tables($other) s11_re $f]
                set imaginary_other [at_frequency $tables($other) s11_im $f]
                set shift [expr {max($shift, hypot($real - $real_other, $imaginary - $imaginary_other))}]
            }
        }
    }
    dict set figures s11_max_db $s11_max
    dict set figures s11_shift $shift

    # range and steps from codes 1 to 15
    foreach frequency {7e9 12e9} label {"" _12ghz} {
        set gains {}
        for {set code 1} {$code < 16} {incr code} {
            lappend gains [at_frequency $tables($code) gemf_db $frequency]
        }
        lassign [steps $gains] step at
        dict set figures step_min${label}_db $step
        dict set figures step_min${label}_code [expr {$at + 1}]
        if {$label eq ""} {
            dict set figures range_db [expr {[lindex $gains end] - [lindex $gains 0]}]
        }
    }
    return $figures
}

# Smallest step between neighbours of a list, and the index of the lower one: {step index}
proc measure::steps {values} {
    if {[llength $values] < 2} {
        fail "steps need two values or more"
    }
    set smallest 1e99
    set where -1
    for {set index 1} {$index < [llength $values]} {incr index} {
        set step [expr {[lindex $values $index] - [lindex $values [expr {$index - 1}]]}]
        if {$step < $smallest} {
            set smallest $step
            set where [expr {$index - 1}]
        }
    }
    return [list $smallest $where]
}

# Parameters of the deck that ran, from its .param lines
proc measure::deck_params {path} {
    set params [dict create]
    foreach line [read_lines $path] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*([^\s=]+)} $assignments] {
            dict set params [string tolower $name] $value
        }
    }
    return $params
}

proc measure::param {params name} {
    if {![dict exists $params $name]} {
        fail "the deck sets no .param $name"
    }
    set value [dict get $params $name]
    if {![string is double -strict $value]} {
        fail ".param $name = $value is not a plain number"
    }
    return $value
}

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Entry points of the benches' post commands; each reads the run's folder

proc measure::run_lna {folder} {
    set figures [lna_figures $folder]
    foreach name {flatness_db flatness_gpin_db flatness_gemf_db s11_max_db s11_shift range_db step_min_db
        step_min_12ghz_db} {
        print $name [dict get $figures $name]
    }
    puts "smallest step at 7 GHz: code [dict get $figures step_min_code] to [expr {[dict get $figures step_min_code] + 1}]"
    puts "smallest step at 12 GHz: code [dict get $figures step_min_12ghz_code] to [expr {[dict get $figures step_min_12ghz_code] + 1}]"
}

proc measure::run_conversion {folder} {
    set deck [file join $folder run.sp]
    set params [deck_params $deck]
    set rf [expr {[param $params rf_ghz] * 1e9}]
    set intermediate [param $params if_hz]
    set load [param $params rload]
    set vdd [param $params vdd]
    set devices [npn_list $deck]
    set raw [read_raw [file join $folder conversion.raw]]
    set times [dict get $raw time]
    set output [difference $raw if_p if_n]

    foreach {label level start stop} [list "" pin_dbm win_a_start win_a_stop _m30 pin_high_dbm win_c_start win_c_stop] {
        set t0 [param $params $start]
        set t1 [param $params $stop]
        set amplitude [magnitude [tone $times $output $intermediate $t0 $t1]]
        print cg${label}_db [expr {[dbm $amplitude $load] - [param $params $level]}]
    }
    set t0 [param $params win_a_start]
    set t1 [param $params win_a_stop]
    set leak [magnitude [tone $times $output [expr {$rf + $intermediate}] $t0 $t1]]
    print lo_leak_dbm [dbm $leak $load]
    if {![dict exists $raw i(vvcc)]} {
        fail "no supply current i(vvcc) in the run's data"
    }
    set current [average $times [dict get $raw i(vvcc)] $t0 $t1]
    print power_mw [expr {-$current * $vdd * 1e3}]
    lassign [worst_npn $raw $devices 0 collector] vce device
    print vce_max_v $vce
    puts "largest Vce: $device"
}

proc measure::run_powerdown {folder} {
    set deck [file join $folder run.sp]
    set devices [npn_list $deck]
    set worst_vbe -1e99
    set worst_vce -1e99
    foreach name {powerdown_lo3.raw powerdown_lo13.raw} {
        set raw [read_raw [file join $folder $name]]
        lassign [worst_npn $raw $devices 0 base 1] vbe device
        if {$vbe > $worst_vbe} {
            set worst_vbe $vbe
            set vbe_device "$device ($name)"
        }
        lassign [worst_npn $raw $devices 0 collector] vce device
        if {$vce > $worst_vce} {
            set worst_vce $vce
            set vce_device "$device ($name)"
        }
    }
    print vbe_max_v $worst_vbe
    puts "largest |Vbe|: $vbe_device"
    print vce_pd_max_v $worst_vce
    puts "largest Vce in power-down: $vce_device"
}

proc measure::run_wakeup {folder tails_file} {
    set deck [file join $folder run.sp]
    set params [deck_params $deck]
    set release [param $params t_release]
    set intermediate [param $params if_hz]
    set load [param $params rload]
    set devices [npn_list $deck]
    set raw [read_raw [file join $folder wakeup.raw]]
    set times [dict get $raw time]

    # the run must start from a settled power-down
    set first_vbe 0.0
    foreach device $devices {
        lassign $device name collector base emitter
        set value [expr {abs([lindex [vector $raw $base] 0] - [lindex [vector $raw $emitter] 0])}]
        set first_vbe [expr {max($first_vbe, $value)}]
    }
    if {$first_vbe > 0.1} {
        fail "the run does not start in power-down: an npn13G2 has |Vbe| = $first_vbe V at t = 0"
    }

    lassign [worst_npn $raw $devices $release collector] vce device
    print vce_max_v $vce
    puts "largest Vce after release: $device"

    set t1 [lindex $times end]
    set t0 [expr {$t1 - 2.0 / $intermediate}]
    set output [difference $raw if_p if_n]
    set amplitude [magnitude [tone $times $output $intermediate $t0 $t1]]
    print cg_db [expr {[dbm $amplitude $load] - [param $params pin_dbm]}]

    # every tail, by the voltage across its resistor
    set slowest 0.0
    set slowest_tail ""
    foreach {tail high low} [tails $tails_file] {
        set across [difference $raw $high $low]
        set time [settle $times $across $release [expr {1.0 / $intermediate}] 0.02]
        puts [format "tail %s settles in %.1f ns" $tail [expr {$time * 1e9}]]
        if {$time >= $slowest} {
            set slowest $time
            set slowest_tail $tail
        }
    }
    print settle_ns [expr {$slowest * 1e9}]
    puts "slowest tail: $slowest_tail"
}

# Each tail against the same tail in a reference run, by the average voltage across its resistor over the last
# window of each run. Returns {percent tail} of the largest deviation and the list {tail percent ...} of all.
proc measure::tail_errors {raw reference tails window} {
    set worst -1.0
    set worst_tail ""
    set all {}
    foreach {tail high low} $tails {
        set values {}
        foreach run [list $raw $reference] {
            set times [dict get $run time]
            set t1 [lindex $times end]
            lappend values [average $times [difference $run $high $low] [expr {$t1 - $window}] $t1]
        }
        lassign $values value settled
        if {$settled == 0} {
            fail "tail $tail carries no current in the reference run"
        }
        set error [expr {100.0 * abs($value - $settled) / abs($settled)}]
        lappend all $tail $error
        if {$error > $worst} {
            set worst $error
            set worst_tail $tail
        }
    }
    if {$worst_tail eq ""} {
        fail "no tail to judge"
    }
    return [list $worst $worst_tail $all]
}

proc measure::run_startup {folder tails_file} {
    set deck [file join $folder run.sp]
    set params [deck_params $deck]
    set intermediate [param $params if_hz]
    set load [param $params rload]
    set devices [npn_list $deck]
    set raw [read_raw [file join $folder startup.raw]]
    set reference [read_raw [file join $folder settled.raw]]
    set times [dict get $raw time]
    set window [expr {2.0 / $intermediate}]

    # the run must start from an empty circuit
    set first [tcl::mathfunc::max {*}[lmap name [dict keys $raw] {
        expr {$name eq "time" || ![string match v(* $name] ? 0.0 : abs([lindex [dict get $raw $name] 0])}
    }]]
    if {$first > 1e-3} {
        fail "the run does not start from zero: a node is at $first V at t = 0"
    }

    set t1 [lindex $times end]
    set amplitude [magnitude [tone $times [difference $raw if_p if_n] $intermediate [expr {$t1 - $window}] $t1]]
    print cg_db [expr {[dbm $amplitude $load] - [param $params pin_dbm]}]

    lassign [tail_errors $raw $reference [tails $tails_file] $window] worst tail all
    foreach {name error} $all {
        puts [format "tail %s is %.3f%% off its operating point" $name $error]
    }
    print tail_error_pct $worst
    puts "worst tail: $tail"

    lassign [worst_npn $raw $devices 0 collector] vce device
    print vce_max_v $vce
    puts "largest Vce: $device"
}

# The tails of a wakeup deck: one 'name node node' a line, the two nodes across the tail's resistor
proc measure::tails {path} {
    if {![file readable $path]} {
        fail "no tail list $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            fail "$path: '$line' is not 'name node node'"
        }
        lappend result {*}$words
    }
    if {![llength $result]} {
        fail "$path names no tail"
    }
    return $result
}

proc measure::main {arguments} {
    set usage "usage: measure.tcl lna|conversion|powerdown|wakeup TAILS|startup TAILS|saves NETLIST ?-dir FOLDER?"
    set position [lsearch -exact $arguments -dir]
    if {$position >= 0} {
        set folder [lindex $arguments [expr {$position + 1}]]
        set arguments [lreplace $arguments $position [expr {$position + 1}]]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder ""
    }
    set what [lindex $arguments 0]
    if {$folder eq "" && $what ne "saves"} {
        fail "no -dir given and SIGNOFF_DIR is not set"
    }
    switch -- $what {
        lna { run_lna $folder }
        conversion { run_conversion $folder }
        powerdown { run_powerdown $folder }
        wakeup {
            if {[llength $arguments] != 2} {
                fail $usage
            }
            run_wakeup $folder [lindex $arguments 1]
        }
        startup {
            if {[llength $arguments] != 2} {
                fail $usage
            }
            run_startup $folder [lindex $arguments 1]
        }
        saves {
            if {[llength $arguments] != 2} {
                fail $usage
            }
            puts [join [save_lines [lindex $arguments 1]] "\n"]
        }
        default { fail $usage }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
