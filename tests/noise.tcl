# Tests of the noise bench's grouping in benches/noise.tcl; sourced by tests/run.tcl

source [file join $here .. benches noise.tcl]

proc noise_case {{drop ""}} {
    global cases
    set raw [measure::read_raw [file join $cases noise_groups.txt]]
    if {$drop ne ""} {
        dict unset raw $drop
    }
    noise::contributions $raw [noise::devices [file join $cases noise_groups.sp]]
}

check noise_groups_known {
    set power [noise_case]
    set source [dict get $power source]
    near [expr {$source * 1e18}] 2.0 1e-6 "source power"
    foreach {name expected} {base_resistance 1.5 base_parasitic 0.25 shot 2.0 emitter 0.5 feedback 0.4 loads 0.1
        bias_feed 0.15 coils 0.025 follower 0.45 other 1.4} {
        near [expr {[dict get $power $name] / $source}] $expected 1e-6 "noise factor share $name"
    }
}

check noise_groups_tell_steering_from_ce {
    set devices [noise::devices [file join $cases noise_groups.sp]]
    set kinds [lmap device $devices {noise::group {*}$device}]
    same [lsort $kinds] [lsort {ce emitter feedback loads bias_feed "" follower}] "device groups"
}

check noise_groups_missing_source {
    refuses {noise_case onoise_rrf_n} "*no vector onoise_rrf_n*"
}

check noise_groups_missing_total {
    refuses {noise_case onoise_spectrum} "*no vector onoise_spectrum*"
}

check noise_groups_missing_netlist {
    refuses {noise::devices [file join $cases none.sp]} "*no netlist*"
}

check noise_groups_instance_ports_mismatch {
    set folder [scratch]
    set path [file join $folder short_ports.sp]
    set channel [open $path w]
    puts $channel "short ports\n.subckt pair a b gnd\nx1 a b gnd gnd npn13g2 nx=1\n.ends\nxdut top 0 pair\n.end"
    close $channel
    refuses {noise::devices $path} "*pair has 3 ports*"
}
