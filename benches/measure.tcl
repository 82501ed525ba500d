#!/usr/bin/env tclsh
# Figures of the Pegrin benches that plain .meas can't give: tones in a transient, the worst npn13G2,
# settling of the tails, the gain steps over codes, loop kicks and two-port stability. Each bench's post command
# calls one entry point.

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

# The whole text of a file, or a failure naming what it should have been
proc measure::read_text {path what} {
    if {![file readable $path]} {
        fail "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Netlists: every npn13G2 in the circuit that a deck runs

proc measure::read_lines {path {seen {}}} {
    set text [read_text $path "netlist"]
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

# Every kit device of a netlist, flattened through its subcircuits: {path model nodes}, each node under its
# hierarchical name and ground as 0, and with parameters set the instance parameters as a fourth item
proc measure::devices {path {parameters 0}} {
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
    if {!$parameters} {
        set found [lmap device $found {lrange $device 0 2}]
    }
    return $found
}

# One instance line, under the hierarchy prefix, with the parent's node map
proc measure::expand {subcircuits words prefix map} {
    variable kit_cells
    set name [lindex $words 0]
    set rest {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend parameters $word
        } elseif {$word ne "params:" && ![llength $parameters]} {
            lappend rest $word
        }
    }
    set model [lindex $rest end]
    set mapped [lmap node [lrange $rest 0 end-1] {
        expr {$node in {0 gnd} ? "0" : [dict exists $map $node] ? [dict get $map $node] :
              $prefix eq "" ? $node : "$prefix.$node"}
    }]
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
    if {$model in $kit_cells} {
        return [list [list $path $model $mapped $parameters]]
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

# Every npn13G2: {path collector base emitter}, and with parameters set its instance parameters as a fifth item
proc measure::npn_list {path {parameters 0}} {
    set found {}
    foreach device [devices $path 1] {
        lassign $device name model nodes values
        if {$model eq "npn13g2"} {
            if {[llength $nodes] != 4} {
                fail "$name: an npn13G2 takes 4 nodes, not [llength $nodes]"
            }
            set entry [list $name {*}[lrange $nodes 0 2]]
            if {$parameters} {
                lappend entry $values
            }
            lappend found $entry
        }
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

# Lowest voltage on any terminal (collector, base or emitter) of any npn13G2 after a time:
# {value device terminal time}. A terminal below ground forward-biases the junctions to the substrate of the
# collector and of any NMOS drain on that node.
proc measure::lowest_npn {raw devices from} {
    if {![llength $devices]} {
        fail "no npn13G2 to judge"
    }
    set times [dict get $raw time]
    set best 1e99
    set found {}
    set seen {}
    foreach device $devices {
        lassign $device name collector base emitter
        foreach terminal {collector base emitter} node [list $collector $base $emitter] {
            if {$node in $seen} {
                continue
            }
            lappend seen $node
            foreach t $times value [vector $raw $node] {
                if {$t >= $from && $value < $best} {
                    set best $value
                    set found [list $name $terminal $t]
                }
            }
        }
    }
    if {![llength $found]} {
        fail "no sample after $from s"
    }
    return [list $best {*}$found]
}

# Largest collector-emitter voltage of each npn13G2 between two times, with the time of the largest:
# {value device time}
proc measure::worst_vce_between {raw devices from to} {
    if {![llength $devices]} {
        fail "no npn13G2 to judge"
    }
    set times [dict get $raw time]
    set best -1e99
    set found {}
    foreach device $devices {
        lassign $device name collector base emitter
        foreach t $times high [vector $raw $collector] low [vector $raw $emitter] {
            if {$t < $from || $t > $to} {
                continue
            }
            if {$high - $low > $best} {
                set best [expr {$high - $low}]
                set found [list $name $t]
            }
        }
    }
    if {![llength $found]} {
        fail "no sample between $from and $to s"
    }
    return [list $best {*}$found]
}

# The sample of the largest collector-emitter voltage of any npn13G2, and the samples where a device is above a Vce
# limit with the largest Vbe, one for each set of instance parameters. Each sample is {device time collector base
# emitter}, with the terminal voltages at that time. Devices of another size carry another current at the same Vbe
# (the extraction merges each steering row's bit 2 units into one Nx=4 device), so the largest Vbe is only
# compared between like devices. Returns {largest samples}, with no samples when no device is above the limit.
proc measure::vce_samples {raw devices limit} {
    if {![llength $devices]} {
        fail "no npn13G2 to judge"
    }
    set times [dict get $raw time]
    set largest_vce -1e99
    set largest {}
    set largest_vbe [dict create]
    set stressed [dict create]
    foreach device $devices {
        lassign $device name collector base emitter parameters
        if {![dict exists $largest_vbe $parameters]} {
            dict set largest_vbe $parameters -1e99
        }
        foreach t $times high [vector $raw $collector] middle [vector $raw $base] low [vector $raw $emitter] {
            set vce [expr {$high - $low}]
            set vbe [expr {$middle - $low}]
            if {$vce > $largest_vce} {
                set largest_vce $vce
                set largest [list $name $t $high $middle $low]
            }
            if {$vce > $limit && $vbe > [dict get $largest_vbe $parameters]} {
                dict set largest_vbe $parameters $vbe
                dict set stressed $parameters [list $name $t $high $middle $low]
            }
        }
    }
    if {![llength $largest]} {
        fail "the run has no samples"
    }
    return [list $largest [dict values $stressed]]
}

# One npn13G2 alone

# The lines of a deck that set the kit's models and the temperature
proc measure::model_lines {path} {
    set text [read_text $path "deck"]
    set lines {}
    set temperatures 0
    set libraries 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s} $line]} {
            incr libraries
        } elseif {[regexp -nocase {^\.temp\s} $line]} {
            incr temperatures
        } elseif {![regexp -nocase {^\.inc(lude)?\s+\S*/libs\.tech/} $line]} {
            continue
        }
        lappend lines $line
    }
    if {!$libraries} {
        fail "$path has no .lib line"
    }
    if {$temperatures != 1} {
        fail "$path has $temperatures .temp lines, not one"
    }
    return $lines
}

# Collector current of one npn13G2 held at the given terminal voltages, with its substrate at ground, under the
# models and temperature of a deck, from an ngspice operating point. This is the DC current at that bias. It leaves
# out the charging currents of the device's capacitances during a ramp. Its self-heating is that of the steady
# state, so a device that has just turned on reads high (998 uA against 761 uA in the transient itself, ff_hot with
# the 10 ns ramp, in a run of the channel before its power-on hold). Under a mismatch library the lone device draws a sample of its own.
proc measure::npn_current {deck parameters collector base emitter} {
    foreach word $parameters {
        if {![regexp -nocase {^[a-z_]\w*=[-+.0-9a-z]+$} $word]} {
            fail "npn13G2 parameter '$word' is not a plain value"
        }
    }
    foreach value [list $collector $base $emitter] {
        finite $value "a terminal voltage"
    }
    # the channel's own shunt on every node, which keeps the self-heating network out of a NaN
    set lines [list "one npn13G2 at a fixed bias" {*}[model_lines $deck] ".option rshunt=1e12" \
        "vcollector collector 0 $collector" "vbase base 0 $base" "vemitter emitter 0 $emitter" \
        "xq collector base emitter 0 npn13g2 $parameters" \
        .control op "let collector_current = -i(vcollector)" "print collector_current" .endc .end]
    set channel [file tempfile path pegrin_npn.sp]
    puts $channel [join $lines "\n"]
    close $channel
    set status [catch {exec ngspice -b $path 2>@1} output]
    file delete $path
    if {$status} {
        fail "ngspice failed on one npn13G2 at $collector, $base, $emitter V: $output"
    }
    return [collector_current $output]
}

# The collector current from ngspice's printout of npn_current
proc measure::collector_current {output} {
    if {[regexp -nocase -line {^.*error.*$} $output line]} {
        fail "ngspice reported '[string trim $line]'"
    }
    if {![regexp -line {^collector_current = (\S+)\s*$} $output -> value]} {
        fail "no collector current in ngspice's output: $output"
    }
    return [finite $value "the collector current"]
}

# The instance parameters of one device of an npn_list with parameters
proc measure::npn_parameters {devices name} {
    foreach device $devices {
        if {[lindex $device 0] eq $name} {
            return [lindex $device 4]
        }
    }
    fail "no npn13G2 $name"
}

# The collector current of each sample of vce_samples from a lone device, as {current device time collector base
# emitter}, the largest current first
proc measure::sample_currents {deck devices samples} {
    set result {}
    foreach sample $samples {
        lassign $sample device when collector base emitter
        lappend result [list [npn_current $deck [npn_parameters $devices $device] $collector $base $emitter] {*}$sample]
    }
    return [lsort -real -decreasing -index 0 $result]
}

# Gain tables over codes

# The lines of a text table, header first
proc measure::table_lines {path} {
    return [split [string trim [read_text $path table]] "\n"]
}

proc measure::read_table {path} {
    set lines [table_lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $header]} {
        fail "$path is empty"
    }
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

# Finite numbers and complex arithmetic

proc measure::finite {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value)}} size] || $size > 1.7976931348623157e308} {
        fail "$what is '$value', not a finite number"
    }
    return $value
}

proc measure::complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc measure::complex_subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        fail "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc measure::complex_scale {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

proc measure::conjugate {a} {
    lassign $a ar ai
    return [list $ar [expr {-$ai}]]
}

# Loop kicks

# Text written by wrdata with wr_singlescale and wr_vecnames: a header of names, then a row of numbers a sample.
# Returns the named columns, each checked to be finite.
proc measure::read_columns {path names {rows 2}} {
    set table [read_table $path]
    foreach name $names {
        if {![dict exists $table $name]} {
            fail "$path has no column $name"
        }
        foreach value [dict get $table $name] {
            finite $value "$path: a value of $name"
        }
    }
    if {[llength [dict get $table [lindex $names 0]]] < $rows} {
        fail "$path has [llength [dict get $table [lindex $names 0]]] rows, fewer than $rows"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name [dict get $table $name]
    }
    return $result
}

# Step response of a node kicked at time kick. The level before the kick is the last sample at or before it, the
# final level the last sample of the run. Returns a dict of initial, final, overshoot_pct, ring_pct, ringdown (s).
proc measure::kick_response {times values kick} {
    set count [llength $times]
    if {[llength $values] != $count} {
        fail "[llength $values] values for $count times"
    }
    set before -1
    set previous -1e99
    foreach t $times value $values {
        finite $t "a time"
        finite $value "the value at $t s"
        if {$t <= $previous} {
            fail "time goes back or stands at $t s"
        }
        set previous $t
        if {$t <= $kick} {
            incr before
        }
    }
    if {$before < 0} {
        fail "no sample before the kick at $kick s"
    }
    if {$count - $before - 1 < 10} {
        fail "[expr {$count - $before - 1}] samples after the kick, too few to judge"
    }
    set initial [lindex $values $before]
    set final [lindex $values end]
    set size [expr {abs($final - $initial)}]
    if {$size == 0} {
        fail "the node ends where it started, so its step gives no scale"
    }
    set sign [expr {$final > $initial ? 1.0 : -1.0}]

    # first overshoot and the last time outside the 2 % band
    set over 0.0
    set peak $before
    set outside $kick
    for {set index [expr {$before + 1}]} {$index < $count} {incr index} {
        set deviation [expr {$sign * ([lindex $values $index] - $final)}]
        if {$deviation > $over} {
            set over $deviation
            set peak $index
        }
        if {abs($deviation) > 0.02 * $size} {
            set outside [lindex $times $index]
        }
    }

    # The ring is the decay ratio, the undershoot after the first overshoot as a share of it. A second-order
    # response with damping ratio zeta gives exp(-pi zeta / sqrt(1 - zeta^2)), so 30 % is zeta = 0.36.
    # An overshoot within 2 % of the step counts as none.
    set ring 0.0
    if {$over > 0.02 * $size} {
        set under 0.0
        for {set index $peak} {$index < $count} {incr index} {
            set under [expr {max($under, $sign * ($final - [lindex $values $index]))}]
        }
        set ring [expr {100.0 * $under / $over}]
    }

    # Settling in the last quarter of the run can't be told from a slow drift, so it is refused.
    set ringdown [expr {$outside - $kick}]
    set span [expr {[lindex $times end] - $kick}]
    if {$ringdown > 0.75 * $span} {
        fail "still outside 2 % of its step [expr {$ringdown * 1e9}] ns after the kick, in the last quarter of the run"
    }
    return [dict create initial $initial final $final overshoot_pct [expr {100.0 * $over / $size}] ring_pct $ring \
        ringdown $ringdown]
}

# Responses of every kicked node from kick_NODE.txt, and the worst of each figure: {value node}
proc measure::kick_figures {folder nodes kick stop} {
    if {![llength $nodes]} {
        fail "no node to judge"
    }
    set responses [dict create]
    set worst [dict create overshoot_pct {-1 ""} ring_pct {-1 ""} ringdown {-1 ""}]
    foreach node $nodes {
        set path [file join $folder kick_$node.txt]
        if {![file readable $path]} {
            fail "no waveform $path"
        }
        set columns [read_columns $path {time voltage}]
        set times [dict get $columns time]
        if {[lindex $times end] < $stop * (1 - 1e-6)} {
            fail "$path ends at [lindex $times end] s, before the run's end at $stop s"
        }
        set response [kick_response $times [dict get $columns voltage] $kick]
        dict set responses $node $response
        foreach name {overshoot_pct ring_pct ringdown} {
            if {[dict get $response $name] > [lindex [dict get $worst $name] 0]} {
                dict set worst $name [list [dict get $response $name] $node]
            }
        }
    }
    return [dict create nodes $responses worst $worst]
}

# Two-port stability

# Complex columns as wrdata writes them: each name twice, the real part then the imaginary part, after the
# frequency. Returns the frequencies and, for each name, a list of {real imaginary}.
proc measure::read_complex {path names} {
    set lines [table_lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "frequency" || [llength $header] % 2 != 1} {
        fail "$path: header '[lindex $lines 0]' is not the frequency and pairs of columns"
    }
    set columns [dict create]
    for {set index 1} {$index < [llength $header]} {incr index 2} {
        set name [lindex $header $index]
        if {[lindex $header [expr {$index + 1}]] ne $name} {
            fail "$path: column $name has no imaginary part beside it"
        }
        dict set columns $name $index
    }
    foreach name $names {
        if {![dict exists $columns $name]} {
            fail "$path has no column $name"
        }
    }

    set result [dict create frequency {}]
    foreach name $names {
        dict set result $name {}
    }
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            fail "$path: '$line' has [llength $words] columns, the header [llength $header]"
        }
        foreach word $words {
            finite $word "$path: a value"
        }
        dict lappend result frequency [lindex $words 0]
        foreach name $names {
            set index [dict get $columns $name]
            dict lappend result $name [lrange $words $index [expr {$index + 1}]]
        }
    }
    if {[llength [dict get $result frequency]] < 2} {
        fail "$path: fewer than two frequencies"
    }
    return $result
}

# Port voltage and current of one mode from its two pins, at each frequency. The differential voltage is the
# difference and its current half of it; the common-mode voltage is the mean and its current the sum.
proc measure::mode_port {table port mode} {
    switch -- $mode {
        differential { set sign -1.0; set voltage_scale 1.0; set current_scale 0.5 }
        common { set sign 1.0; set voltage_scale 0.5; set current_scale 1.0 }
        default { fail "no mode $mode" }
    }
    set voltages {}
    set currents {}
    foreach vp [dict get $table v(${port}_p)] vn [dict get $table v(${port}_n)] \
            ip [dict get $table i(vsense_${port}_p)] in [dict get $table i(vsense_${port}_n)] {
        lappend voltages [complex_scale [complex_add $vp [complex_scale $vn $sign]] $voltage_scale]
        lappend currents [complex_scale [complex_add $ip [complex_scale $in $sign]] $current_scale]
    }
    return [list $voltages $currents]
}

# S-parameters from two runs, each {v1 i1 v2 i2} at one frequency with the currents into the two-port. The waves
# a = v + z i and b = v - z i of the runs form the columns of A and B, and S = B A^-1.
proc measure::s_matrix {first second reference} {
    foreach run [list $first $second] column {1 2} {
        lassign $run v1 i1 v2 i2
        set a1$column [complex_add $v1 [complex_scale $i1 $reference]]
        set b1$column [complex_subtract $v1 [complex_scale $i1 $reference]]
        set a2$column [complex_add $v2 [complex_scale $i2 $reference]]
        set b2$column [complex_subtract $v2 [complex_scale $i2 $reference]]
    }
    set det [complex_subtract [complex_multiply $a11 $a22] [complex_multiply $a12 $a21]]
    if {[magnitude $det] == 0} {
        fail "the two runs do not span the two-port"
    }
    set s11 [complex_divide [complex_subtract [complex_multiply $b11 $a22] [complex_multiply $b12 $a21]] $det]
    set s12 [complex_divide [complex_subtract [complex_multiply $b12 $a11] [complex_multiply $b11 $a12]] $det]
    set s21 [complex_divide [complex_subtract [complex_multiply $b21 $a22] [complex_multiply $b22 $a21]] $det]
    set s22 [complex_divide [complex_subtract [complex_multiply $b22 $a11] [complex_multiply $b21 $a12]] $det]
    return [list $s11 $s12 $s21 $s22]
}

# Stability factor mu of Edwards and Sinsky; above 1 is unconditionally stable
proc measure::mu {s11 s12 s21 s22} {
    set delta [complex_subtract [complex_multiply $s11 $s22] [complex_multiply $s12 $s21]]
    set below [expr {[magnitude [complex_subtract $s22 [complex_multiply [conjugate $s11] $delta]]]
        + [magnitude [complex_multiply $s12 $s21]]}]
    if {$below == 0} {
        fail "mu is undefined: S22 - conj(S11) delta and S12 S21 both vanish"
    }
    return [expr {(1.0 - pow([magnitude $s11], 2)) / $below}]
}

# Largest singular value of S, squared. Above 1 the two-port can deliver gain; at or under 1 it is passive, and a
# passive two-port is unconditionally stable.
proc measure::gain_bound {s11 s12 s21 s22} {
    set trace 0.0
    foreach element [list $s11 $s12 $s21 $s22] {
        set trace [expr {$trace + pow([magnitude $element], 2)}]
    }
    set det [magnitude [complex_subtract [complex_multiply $s11 $s22] [complex_multiply $s12 $s21]]]
    return [expr {($trace + sqrt(max(0.0, $trace * $trace - 4.0 * $det * $det))) / 2.0}]
}

# Lowest mu of one code and mode from its two runs, over the whole run and over the frequencies where the
# two-port can deliver gain: {mu frequency gain_mu gain_frequency}, the last two empty where it never can. Above
# its gain band mu falls slowly towards 1 as the follower port turns into a nearly lossless capacitance, so the
# run must end at least half a decade above the last frequency with gain, and the two-port is passive beyond.
proc measure::stability_mode {folder code mode} {
    set names {v(rf_p) v(rf_n) i(vsense_rf_p) i(vsense_rf_n) v(follower_p) v(follower_n) i(vsense_follower_p)
        i(vsense_follower_n)}
    set reference [dict get {differential 100.0 common 25.0} $mode]
    set runs {}
    foreach drive {1 2} {
        set table [read_complex [file join $folder stability_code${code}_${mode}_drive$drive.txt] $names]
        lassign [mode_port $table rf $mode] v1 i1
        lassign [mode_port $table follower $mode] v2 i2
        lappend runs [list [dict get $table frequency] $v1 $i1 $v2 $i2]
    }
    lassign $runs first second
    if {[lindex $first 0] ne [lindex $second 0]} {
        fail "code $code, $mode: the two runs have different frequencies"
    }
    set lowest 1e99
    set where ""
    set gain_lowest ""
    set gain_where ""
    set last_gain ""
    foreach f [lindex $first 0] v1 [lindex $first 1] i1 [lindex $first 2] v2 [lindex $first 3] i2 [lindex $first 4] \
            u1 [lindex $second 1] j1 [lindex $second 2] u2 [lindex $second 3] j2 [lindex $second 4] {
        set s [s_matrix [list $v1 $i1 $v2 $i2] [list $u1 $j1 $u2 $j2] $reference]
        set value [mu {*}$s]
        if {$value < $lowest} {
            set lowest $value
            set where $f
        }
        if {[gain_bound {*}$s] > 1.0} {
            set last_gain $f
            if {$gain_lowest eq "" || $value < $gain_lowest} {
                set gain_lowest $value
                set gain_where $f
            }
        }
    }
    set top [lindex $first 0 end]
    if {$last_gain ne "" && $last_gain > $top / sqrt(10.0)} {
        fail [format "code %d, %s mode: the two-port still has gain at %.4g GHz, within half a decade of the top\
            of the run (%.4g GHz), so the lowest mu above it was not seen" $code $mode [expr {$last_gain / 1e9}] \
            [expr {$top / 1e9}]]
    }
    return [list $lowest $where $gain_lowest $gain_where]
}

# Every code in both modes. Returns each {code mode} with its {mu frequency gain_mu gain_frequency}, and the worst
# of each mode as {mu code frequency}, over the whole run (worst) and within the gain band (gain_worst).
proc measure::stability_figures {folder {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    if {![llength $codes]} {
        fail "no code to judge"
    }
    set each [dict create]
    set worst [dict create]
    set gain_worst [dict create]
    foreach mode {differential common} {
        dict set worst $mode [list 1e99 "" ""]
        dict set gain_worst $mode [list "" "" ""]
        foreach code $codes {
            set result [stability_mode $folder $code $mode]
            lassign $result value frequency gain_value gain_frequency
            dict set each [list $code $mode] $result
            if {$value < [lindex [dict get $worst $mode] 0]} {
                dict set worst $mode [list $value $code $frequency]
            }
            set least [lindex [dict get $gain_worst $mode] 0]
            if {$gain_value ne "" && ($least eq "" || $gain_value < $least)} {
                dict set gain_worst $mode [list $gain_value $code $gain_frequency]
            }
        }
    }
    return [dict create each $each worst $worst gain_worst $gain_worst]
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
    set parts [leak_parts $times [difference $raw xdut.mixer_p xdut.mixer_n] \
        [difference $raw xdut.xmixer.rf_emitter_p xdut.xmixer.rf_emitter_n] \
        [difference $raw xdut.xmixer.quad_emitter_p xdut.xmixer.quad_emitter_n] [expr {$rf + $intermediate}] $t0 $t1]
    dict for {name value} $parts {
        print ${name}_mv [expr {$value * 1e3}]
    }
    if {![dict exists $raw i(vvcc)]} {
        fail "no supply current i(vvcc) in the run's data"
    }
    set current [average $times [dict get $raw i(vvcc)] $t0 $t1]
    print power_mw [expr {-$current * $vdd * 1e3}]
    lassign [worst_npn $raw $devices 0 collector] vce device
    print vce_max_v $vce
    puts "largest Vce: $device"
}

# Where the LO at the IF comes from. The quad commutes any DC imbalance of the RF pair to the LO frequency, and
# the RF emitters sit on their own tails, so their DC difference tracks that imbalance. An unequal quad shows as LO
# at the quad emitters. Each part is in volts: the LO at the mixer output, the RF emitter offset and the quad's LO.
proc measure::leak_parts {times mixer rf_emitters quad_emitters lo t0 t1} {
    foreach {name values} [list mixer $mixer rf_emitters $rf_emitters quad_emitters $quad_emitters] {
        if {[llength $values] != [llength $times] || [llength $times] < 2} {
            fail "the $name difference has [llength $values] points against [llength $times] times"
        }
    }
    return [dict create lo_leak_mixer [magnitude [tone $times $mixer $lo $t0 $t1]] \
        rf_pair_offset [average $times $rf_emitters $t0 $t1] \
        quad_lo [magnitude [tone $times $quad_emitters $lo $t0 $t1]]]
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
    lassign [lowest_npn $raw $devices $release] value device terminal when
    print terminal_min_v $value
    puts [format "lowest terminal after release: %s of %s at %.2f ns" $terminal $device [expr {$when * 1e9}]]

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

# The times at which pd crosses half its highest level, rising and falling in turn. The run must start with pd low.
proc measure::pd_crossings {times pd} {
    if {[lindex $pd 0] > 0.1} {
        fail "the run does not start converting: pd is at [lindex $pd 0] V at t = 0"
    }
    set high [expr {0.5 * [tcl::mathfunc::max {*}$pd]}]
    if {$high < 0.5} {
        fail "pd never rises"
    }
    set edges {}
    set was 0
    foreach t $times value $pd {
        set now [expr {$value > $high}]
        if {$now != $was} {
            lappend edges $t
            set was $now
        }
    }
    return $edges
}

# The same for a run that must also end with pd low again.
proc measure::pd_edges {times pd} {
    set edges [pd_crossings $times $pd]
    if {[llength $edges] % 2} {
        fail "pd must fall again before the end, its edges are at {$edges}"
    }
    return $edges
}

# The transition bench: pd rises and falls three times from conversion (see benches/transition.sp). Each stretch
# between pd edges prints its own largest Vce; the rows take the whole run.
proc measure::run_transition {folder} {
    set deck [file join $folder run.sp]
    set params [deck_params $deck]
    set intermediate [param $params if_hz]
    set load [param $params rload]
    set pin [param $params pin_dbm]
    set devices [npn_list $deck]
    set raw [read_raw [file join $folder transition.raw]]
    set times [dict get $raw time]

    set edges [pd_edges $times [vector $raw pd]]
    set t1 [lindex $times end]
    set bounds [list 0.0 {*}$edges $t1]
    set state {converting "power-down"}
    set worst {-1e99}
    for {set index 0} {$index < [llength $bounds] - 1} {incr index} {
        set from [lindex $bounds $index]
        set to [lindex $bounds $index+1]
        set stretch [worst_vce_between $raw $devices $from $to]
        lassign $stretch value device when
        puts [format "%.1f to %.1f ns, %s: largest Vce %.4f V, %s at %.2f ns" [expr {$from * 1e9}] [expr {$to * 1e9}] \
            [lindex $state [expr {$index % 2}]] $value $device [expr {$when * 1e9}]]
        if {$value > [lindex $worst 0]} {
            set worst $stretch
        }
    }
    if {$t1 - [lindex $edges end] < 50.0 / $intermediate} {
        fail "the run ends [expr {($t1 - [lindex $edges end]) * 1e9}] ns after the last release, too soon to judge its gain"
    }

    lassign $worst vce device when
    print vce_max_v $vce
    puts [format "largest Vce: %s at %.2f ns" $device [expr {$when * 1e9}]]
    lassign [lowest_npn $raw $devices 0] value device terminal when
    print terminal_min_v $value
    puts [format "lowest terminal: %s of %s at %.2f ns" $terminal $device [expr {$when * 1e9}]]

    set output [difference $raw if_p if_n]
    set start [param $params win_start]
    set stop [param $params win_stop]
    if {$stop > [lindex $edges 0]} {
        fail "the first gain window ends at $stop s, after pd rises at [lindex $edges 0] s"
    }
    set before [expr {[dbm [magnitude [tone $times $output $intermediate $start $stop]] $load] - $pin}]
    set after [expr {[dbm [magnitude [tone $times $output $intermediate [expr {$t1 - 2.0 / $intermediate}] $t1]] \
        $load] - $pin}]
    print cg_before_db $before
    print cg_db $after
    print cg_change_db [expr {abs($after - $before)}]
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

# A power-on run must start from an empty circuit
proc measure::empty_start {raw} {
    set first [tcl::mathfunc::max 0.0 {*}[lmap name [dict keys $raw] {
        expr {$name eq "time" || ![string match v(* $name] ? 0.0 : abs([lindex [dict get $raw $name] 0])}
    }]]
    if {$first > 1e-3} {
        fail "the run does not start from zero: a node is at $first V at t = 0"
    }
}

proc measure::run_startup {folder tails_file} {
    set deck [file join $folder run.sp]
    set params [deck_params $deck]
    set intermediate [param $params if_hz]
    set load [param $params rload]
    set devices [npn_list $deck 1]
    set raw [read_raw [file join $folder startup.raw]]
    set reference [read_raw [file join $folder settled.raw]]
    set times [dict get $raw time]
    set window [expr {2.0 / $intermediate}]

    empty_start $raw

    set t1 [lindex $times end]
    set amplitude [magnitude [tone $times [difference $raw if_p if_n] $intermediate [expr {$t1 - $window}] $t1]]
    print cg_db [expr {[dbm $amplitude $load] - [param $params pin_dbm]}]

    lassign [tail_errors $raw $reference [tails $tails_file] $window] worst tail all
    foreach {name error} $all {
        puts [format "tail %s is %.3f%% off its operating point" $name $error]
    }
    print tail_error_pct $worst
    puts "worst tail: $tail"

    # worst samples against the card's Vce limit, each with its current from a lone device
    set limit 1.6
    lassign [vce_samples $raw $devices $limit] largest samples
    lassign [lindex [sample_currents $deck $devices [list $largest]] 0] current device when collector base emitter
    print vce_max_v [expr {$collector - $emitter}]
    puts [format "largest Vce: %s at %.2f ns, Vbe %.4f V, collector current %.4g uA" $device [expr {$when * 1e9}] \
        [expr {$base - $emitter}] [expr {$current * 1e6}]]
    set currents [sample_currents $deck $devices $samples]
    foreach entry $currents {
        lassign $entry current device when collector base emitter
        puts [format "largest Vbe of the %s devices above %g V: %s at %.2f ns, Vce %.4f V, Vbe %.4f V, %.4g uA" \
            [npn_parameters $devices $device] $limit $device [expr {$when * 1e9}] [expr {$collector - $emitter}] \
            [expr {$base - $emitter}] [expr {$current * 1e6}]]
    }
    if {[llength $currents]} {
        lassign [lindex $currents 0] current device when collector base emitter
        print stress_current_ua [expr {$current * 1e6}]
        puts [format "most current above %g V: %s at %.2f ns, Vce %.4f V, Vbe %.4f V" $limit $device \
            [expr {$when * 1e9}] [expr {$collector - $emitter}] [expr {$base - $emitter}]]
    } else {
        print stress_current_ua 0
        puts "no npn13G2 has Vce above $limit V"
    }

    lassign [lowest_npn $raw $devices 0] value device terminal when
    print terminal_min_v $value
    puts [format "lowest terminal: %s of %s at %.2f ns" $terminal $device [expr {$when * 1e9}]]
}

# Power-on with pd held high: pd rises with the supply and falls once, and every npn13G2 is judged from that fall.
# Returns a dict of the release time, vmid then, the largest Vce {value device time} and the lowest terminal
# {value device terminal time} from the release on.
proc measure::held_figures {raw devices} {
    empty_start $raw
    set times [dict get $raw time]
    set edges [pd_edges $times [vector $raw pd]]
    if {[llength $edges] != 2} {
        fail "pd must rise with the supply and fall once, its edges are at {$edges}"
    }
    set release [lindex $edges 1]
    set vmid [lindex [vector $raw xdut.vmid] [lsearch -bisect -real $times $release]]
    return [dict create release $release vmid $vmid \
        vce [worst_vce_between $raw $devices $release [lindex $times end]] \
        terminal [lowest_npn $raw $devices $release]]
}

proc measure::run_held {folder} {
    set devices [npn_list [file join $folder run.sp]]
    set figures [held_figures [read_raw [file join $folder held.raw]] $devices]
    set release [dict get $figures release]
    puts [format "release at %.2f ns, vmid %.4f V" [expr {$release * 1e9}] [dict get $figures vmid]]
    lassign [dict get $figures vce] value device when
    print vce_max_v $value
    puts [format "largest Vce after release: %s at %.2f ns after it" $device [expr {($when - $release) * 1e9}]]
    lassign [dict get $figures terminal] value device terminal when
    print terminal_min_v $value
    puts [format "lowest terminal after release: %s of %s at %.2f ns after it" $terminal $device \
        [expr {($when - $release) * 1e9}]]
}

# The entry bench: pd rises once from conversion and stays high. The figures are the mean and the largest supply
# current over the last `span` seconds of the run, which must lie wholly after the rise.
proc measure::entry_figures {raw span} {
    set times [dict get $raw time]
    set edges [pd_crossings $times [vector $raw pd]]
    if {[llength $edges] != 1} {
        fail "pd must rise once and stay high, its edges are at {$edges}"
    }
    set stop [lindex $times end]
    set start [expr {$stop - $span}]
    if {$start <= [lindex $edges 0]} {
        fail "the mean from $start s does not start after pd rises at [lindex $edges 0] s"
    }
    if {![dict exists $raw i(vvcc)]} {
        fail "no vector i(vvcc) in the run's data"
    }
    # the source's current flows into its positive node, so the channel draws -i(vvcc)
    set drawn [lmap value [dict get $raw i(vvcc)] {expr {-$value}}]
    set peak -1e99
    foreach t $times value $drawn {
        if {$t >= $start && $value > $peak} {
            set peak $value
        }
    }
    return [dict create rise [lindex $edges 0] mean [average $times $drawn $start $stop] peak $peak]
}

proc measure::run_entry {folder} {
    set params [deck_params [file join $folder run.sp]]
    set figures [entry_figures [read_raw [file join $folder entry.raw]] [param $params t_mean]]
    puts [format "pd rises at %.2f ns" [expr {[dict get $figures rise] * 1e9}]]
    print ivcc_ua [expr {[dict get $figures mean] * 1e6}]
    print ivcc_peak_ua [expr {[dict get $figures peak] * 1e6}]
}

proc measure::run_kick {folder} {
    set params [deck_params [file join $folder run.sp]]
    set kick [param $params t_kick]
    set stop [param $params t_stop]
    set nodes {v_on vb_ce vb_mix xlna.main3 xlna.dump3}
    set which [param $params kick_node]
    if {$which != round($which) || $which < 1 || $which > [llength $nodes]} {
        fail "kick_node $which names none of the [llength $nodes] kicked nodes"
    }
    set figures [kick_figures $folder [list [lindex $nodes [expr {int(round($which)) - 1}]]] $kick $stop]
    dict for {node response} [dict get $figures nodes] {
        dict with response {
            puts [format "kick %s: step %.1f uV, overshoot %.4g %%, ring %.4g %%, ring-down %.2f ns" $node \
                [expr {($final - $initial) * 1e6}] $overshoot_pct $ring_pct [expr {$ringdown * 1e9}]]
        }
    }
    set worst [dict get $figures worst]
    lassign [dict get $worst overshoot_pct] value node
    print overshoot_max_pct $value
    puts "largest overshoot: $node"
    lassign [dict get $worst ring_pct] value node
    print ring_max_pct $value
    puts "largest ring: $node"
    lassign [dict get $worst ringdown] value node
    print ringdown_max_ns [expr {$value * 1e9}]
    puts "longest ring-down: $node"
}

proc measure::run_stability {folder} {
    set figures [stability_figures $folder]
    dict for {key result} [dict get $figures each] {
        lassign $key code mode
        lassign $result value frequency gain_value gain_frequency
        set line [format "code %d %s: mu %.4f at %.4g GHz" $code $mode $value [expr {$frequency / 1e9}]]
        if {$gain_value ne ""} {
            append line [format ", %.4f at %.4g GHz where it has gain" $gain_value [expr {$gain_frequency / 1e9}]]
        }
        puts $line
    }
    foreach mode {differential common} name {mu_min mu_cm_min} label {differential common-mode} {
        lassign [dict get $figures worst $mode] value code frequency
        print $name $value
        print ${name}_ghz [expr {$frequency / 1e9}]
        puts "lowest $label mu: code $code"
        lassign [dict get $figures gain_worst $mode] value code frequency
        if {$value eq ""} {
            puts "no $label gain at any code or frequency"
            continue
        }
        print ${name}_gain $value
        print ${name}_gain_ghz [expr {$frequency / 1e9}]
        puts "lowest $label mu where the two-port has gain: code $code"
    }
}

# The tails of a wakeup deck: one 'name node node' a line, the two nodes across the tail's resistor
proc measure::tails {path} {
    set text [read_text $path "tail list"]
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
    set usage "usage: measure.tcl lna|conversion|powerdown|transition|held|entry|wakeup TAILS|startup TAILS|kick|stability|saves NETLIST ?-dir FOLDER?"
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
        kick { run_kick $folder }
        stability { run_stability $folder }
        transition { run_transition $folder }
        held { run_held $folder }
        entry { run_entry $folder }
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
