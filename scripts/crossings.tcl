#!/usr/bin/env tclsh
# Shortest benches at the crossings of the specification's ranges, outside
# CI: supply against temperature at each process corner, passives against
# transistors, and the skewed processes. Results go to build/crossings.txt.

set supply_temperature {
    {ss_cold 1.62 0}
    {ss_cold 1.98 0}
    {ss_cold 1.62 100}
    {tt 1.62 0}
    {tt 1.98 100}
    {ff_hot 1.62 100}
    {ff_hot 1.98 0}
    {ff_hot 1.62 0}
}
set own_corners {ss_rc_low ff_rc_high sf_cold fs_cold sf_hot fs_hot}

file mkdir build
set out [open build/crossings.txt w]
set failed 0

proc run {config bench corner args} {
    global out failed
    set label "$corner [join $args { }]"
    if {[catch {exec signoff sim $config $bench --corner $corner {*}$args 2>@1} result]} {
        set failed 1
    }
    foreach line [split $result \n] {
        if {[regexp "^$bench $corner|^row |^output stage|^dead|^overlap|^supply" $line]} {
            puts $out "$label: $line"
            puts "$label: $line"
        }
    }
}

# SUPPLY AGAINST TEMPERATURE
foreach crossing $supply_temperature {
    lassign $crossing corner vdd temp
    foreach bench {func loop} {
        run signoff/ledger_null.toml $bench $corner --at vdd=$vdd --at temp=$temp
    }
}

# PASSIVES AGAINST TRANSISTORS, SKEWED PROCESS
foreach corner $own_corners {
    foreach bench {func loop clkgen} {
        run scripts/crossings.toml $bench $corner
    }
    run scripts/crossings.toml output_op $corner --schematic
}

close $out
exit $failed
