#!/usr/bin/env tclsh
# Noise contributors of the noise bench, grouped by what each device does in the circuit

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval noise {
    # kit devices that make noise; the coil's plain resistor is found by its place instead
    variable noisy {npn13g2 rppd rsil sg13_hv_nmos sg13_hv_pmos}

    # components of the npn13G2 noise that are printed apart for the CE devices
    variable ce_parts {rbi base_resistance rb base_resistance rbp base_parasitic ic shot ib shot re emitter}

    variable groups {base_resistance base_parasitic shot emitter feedback loads bias_feed coils follower}
}

# Every kit device that makes noise: {path model nodes}
proc noise::devices {path} {
    variable noisy
    lmap device [measure::devices $path] {
        if {[lindex $device 1] ni $noisy} {
            continue
        }
        set device
    }
}

# The group of one device of the LNA and follower, or "" for the rest. The core's devices are named by
# extraction, so they are told apart by model and nets alone.
proc noise::group {path model nets} {
    if {[string match xlna.xcore.* $path]} {
        switch -- $model {
            npn13g2 {
                if {[lindex $nets 1] in {xlna.base_p xlna.base_n}} {
                    return ce
                }
            }
            rsil {
                return emitter
            }
            rppd {
                foreach net $nets {
                    if {[regexp {\.fb[12]_[pn]$} $net]} {
                        return feedback
                    }
                }
                if {"vcc" in $nets} {
                    return loads
                }
                if {"vb_ce" in $nets} {
                    return bias_feed
                }
            }
        }
        return ""
    }
    if {$model eq "npn13g2" && [string match xfollower.* $path]} {
        return follower
    }
    return ""
}

# Output noise power of each group, from the vectors of a noise plot: {group power ...}, with 'total' and
# 'source' (the two source resistors) besides
proc noise::contributions {raw devices} {
    variable ce_parts
    variable groups
    set power [dict create total 0.0 source 0.0 other 0.0]
    foreach name $groups {
        dict set power $name 0.0
    }

    foreach name {onoise_spectrum onoise_rrf_p onoise_rrf_n} {
        if {![dict exists $raw $name]} {
            measure::fail "no vector $name in the noise data"
        }
    }
    dict set power total [expr {[lindex [dict get $raw onoise_spectrum] 0] ** 2}]
    dict set power source [expr {[lindex [dict get $raw onoise_rrf_p] 0] ** 2 + [lindex [dict get $raw onoise_rrf_n] 0] ** 2}]

    set kinds [dict create]
    foreach device $devices {
        lassign $device path model nets
        dict set kinds $path [group $path $model $nets]
    }

    # each device's own total is the vector that no other vector of the device extends
    set names [lsearch -all -inline -glob [dict keys $raw] onoise_*.*]
    foreach name $names {
        if {![regexp {^onoise_[a-z]+\.(.+)\.([^.]+)$} $name -> path inner]} {
            continue
        }
        set value [expr {[lindex [dict get $raw $name] 0] ** 2}]
        set component ""
        set whole 1
        foreach other $names {
            set other_ ${other}_
            if {$other ne $name && [string equal -length [string length $other_] $other_ $name]} {
                set whole 0
                set component [string range $name [string length $other]+1 end]
                break
            }
        }
        set kind [expr {[dict exists $kinds $path] ? [dict get $kinds $path] : ""}]
        if {$kind eq "" && [regexp {^xlna\.x(l1|peak)_} $path]} {
            set kind coils
        }
        if {$kind eq "ce"} {
            if {!$whole && [dict exists $ce_parts $component]} {
                dict set power [dict get $ce_parts $component] [expr {[dict get $power [dict get $ce_parts $component]] + $value}]
            }
            continue
        }
        if {$whole && $kind ne ""} {
            dict set power $kind [expr {[dict get $power $kind] + $value}]
        }
    }

    set named 0.0
    foreach name $groups {
        set named [expr {$named + [dict get $power $name]}]
    }
    dict set power other [expr {[dict get $power total] - [dict get $power source] - $named}]
    if {[dict get $power source] <= 0} {
        measure::fail "the source resistors make no noise"
    }
    return $power
}

proc noise::main {folder} {
    set raw [measure::read_raw [file join $folder noise.raw]]
    set power [contributions $raw [devices [file join $folder run.sp]]]
    variable groups
    set source [dict get $power source]
    foreach name [concat $groups other] {
        measure::print noise_factor_$name [expr {[dict get $power $name] / $source}]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    set folder [expr {[llength $argv] == 2 && [lindex $argv 0] eq "-dir" ? [lindex $argv 1] :
                      [info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    if {$folder eq "" || [catch {noise::main $folder} message]} {
        puts stderr "noise: [expr {$folder eq "" ? "no -dir given and SIGNOFF_DIR is not set" : $message}]"
        exit 1
    }
}
