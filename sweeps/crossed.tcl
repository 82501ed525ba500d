#!/usr/bin/env tclsh
# Runs every bench at every corner of sweeps/crossed.toml, three at a time, and writes a table of the figures.
# usage: tclsh sweeps/crossed.tcl ?--tables? ?OUT? ?RUN ...?   (default build/crossed and every run: lna, conversion_2ghz, ...)

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config sweeps/crossed.toml
# --tables rebuilds the tables from the printouts of an earlier sweep in OUT, and runs nothing
set tables_only [expr {[lindex $argv 0] eq "--tables"}]
if {$tables_only} {
    set argv [lrange $argv 1 end]
}
set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/crossed"}]]
set slots [expr {[info exists ::env(SLOTS)] ? $::env(SLOTS) : 3}]
file mkdir $out

# corners and benches
set channel [open $config r]
set corners [regexp -all -inline -line {^name\s*=\s*"(\w+)"} [read $channel]]
close $channel
set corners [dict values $corners]

# Longest first, so the three slots stay busy to the end. The conversion bench runs at the band edges only.
# The start-up ramps go last, the slow one after the fast, since the 1 us ramp is the longest run of all.
set benches {
    wakeup {}
    conversion_2ghz {--at rf_ghz=2}
    conversion_12ghz {--at rf_ghz=12}
    lna {}
    powerdown {}
    noise {}
}
if {[file exists benches/startup.sp]} {
    lappend benches startup_10ns {--at ramp_ns=10} startup_1000ns {--at ramp_ns=1000}
}
if {[llength $argv] > 1} {
    set benches [dict filter $benches script {label extra} {expr {$label in [lrange $argv 1 end]}}]
}

set jobs {}
foreach {label extra} $benches {
    foreach corner $corners {
        lappend jobs [list $label $corner $extra]
    }
}

# Files changed against the commit are listed with the table, apart from this sweep's own.
if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit "no git checkout"
}
set changed {}
if {![catch {exec git status --short --untracked-files=all} status]} {
    foreach line [split $status "\n"] {
        set name [string range $line 3 end]
        if {![string match sweeps/* $name]} {
            lappend changed $name
        }
    }
}
set started [clock seconds]
set running 0
set done 0
set results [dict create]

proc start {job} {
    global config out running
    lassign $job label corner extra
    set bench [lindex [split $label _] 0]
    set folder [file join $out ${label}_$corner]
    set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $folder {*}$extra]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list collect $pipe $job [clock seconds] ""]
    incr running
}

proc collect {pipe job began text} {
    global out running done results
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list collect $pipe $job $began $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    lassign $job label corner
    set channel [open [file join $out ${label}_$corner.txt] w]
    puts -nonewline $channel $text
    close $channel
    set seconds [expr {[clock seconds] - $began}]
    dict set results [list $label $corner] [dict create text $text status $status seconds $seconds]
    puts [format "%-17s %-12s %4d s  exit %d" $label $corner $seconds $status]
    incr running -1
    incr done
}

set queue [expr {$tables_only ? {} : $jobs}]
if {$tables_only} {
    foreach job $jobs {
        lassign $job label corner
        set path [file join $out ${label}_$corner.txt]
        if {![file readable $path]} {
            puts stderr "no printout $path"
            exit 1
        }
        set channel [open $path r]
        dict set results [list $label $corner] [dict create text [read $channel] status 0 seconds 0]
        close $channel
    }
}
while {[llength $queue] || $running} {
    while {$running < $slots && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}
set wall [expr {[clock seconds] - $started}]

# table of the rows
proc row_lines {text} {
    set rows {}
    foreach line [split $text "\n"] {
        if {[regexp {^row (\S+), not measured: (.*)$} $line -> name reason]} {
            lappend rows [list $name "" "" "" "" "not measured"]
        } elseif {[regexp {^row (\S+), ([^:]+): (\S+) ?(\S*) \(([^)]*)\) at (.*)$} $line -> name verdict value unit limit where]} {
            lappend rows [list $name $where $value $unit $limit $verdict]
        }
    }
    return $rows
}

set lines [list "| Corner | Bench | Row | Where | Value | Unit | Limit | Status |" "|---|---|---|---|---|---|---|---|"]
set failed 0
foreach job $jobs {
    lassign $job label corner
    set result [dict get $results [list $label $corner]]
    set rows [row_lines [dict get $result text]]
    if {![llength $rows]} {
        # a run that printed no row is a failed check, never an empty one
        lappend rows [list "(none)" "" "" "" "" "no figures, exit [dict get $result status]"]
    }
    foreach row $rows {
        lassign $row name where value unit limit verdict
        # rows without a limit are only measured
        if {![string match met* $verdict] && ![string match measured* $verdict]} {
            incr failed
        }
        lappend lines "| $corner | $label | $name | $where | $value | $unit | $limit | $verdict |"
    }
}

set channel [open [file join $out [expr {$tables_only ? "table_again.md" : "table.md"}]] w]
puts $channel "Crossed corners from $config at commit $commit"
if {[llength $changed]} {
    puts $channel "Uncommitted: [join $changed {, }]"
}
puts $channel "Started [clock format $started -format {%Y-%m-%d %H:%M}], [llength $jobs] runs, $slots at a time, wall time $wall s"
puts $channel ""
puts $channel [join $lines "\n"]
close $channel
puts [join $lines "\n"]

# the same figures as a matrix of rows against corners, for doc/crossed_corners.rst
set matrix [dict create]
set limits [dict create]
foreach job $jobs {
    lassign $job label corner
    foreach row [row_lines [dict get $results [list $label $corner] text]] {
        lassign $row name where value unit limit verdict
        set condition [join [lrange [split $where " "] 1 end] " "]
        set key [string trim "$name $condition"]
        dict set matrix $key $corner [expr {$value eq "" ? $verdict : [format %.4g $value]}]
        if {$limit ne ""} {
            dict set limits $key "$limit $unit"
        }
    }
}
set rst [list ".. list-table::" "   :header-rows: 1" "" "   * - Row" "     - Limit"]
foreach corner $corners {
    lappend rst "     - $corner"
}
foreach key [dict keys $matrix] {
    lappend rst "   * - $key" "     - [expr {[dict exists $limits $key] ? [string trim [dict get $limits $key]] : {}}]"
    foreach corner $corners {
        lappend rst "     - [expr {[dict exists $matrix $key $corner] ? [dict get $matrix $key $corner] : {not run}}]"
    }
}
set channel [open [file join $out table.rst] w]
puts $channel [join $rst "\n"]
close $channel
puts "wall time $wall s; tables in [file join $out table.md] and table.rst"
exit [expr {$failed ? 1 : 0}]
