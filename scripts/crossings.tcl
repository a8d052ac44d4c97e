#!/usr/bin/env tclsh
# Shortest benches at the crossings of supply and temperature that the
# specification's ranges allow, at each process corner. Results go to
# build/crossings.txt; doc/crossings.rst records a run of it.

set config signoff/ledger_null.toml
set benches {func loop}
set crossings {
    {ss_cold 1.62 0}
    {ss_cold 1.98 0}
    {ss_cold 1.62 100}
    {tt 1.62 0}
    {tt 1.98 100}
    {ff_hot 1.62 100}
    {ff_hot 1.98 0}
    {ff_hot 1.62 0}
}

file mkdir build
set out [open build/crossings.txt w]
set failed 0
foreach bench $benches {
    foreach crossing $crossings {
        lassign $crossing corner vdd temp
        set at "vdd=$vdd temp=$temp"
        if {[catch {exec signoff sim $config $bench --corner $corner --at vdd=$vdd --at temp=$temp 2>@1} result]} {
            set failed 1
        }
        foreach line [split $result \n] {
            if {[string match "$bench $corner*" $line] || [string match "row *" $line]} {
                puts $out "$corner $at: $line"
                puts "$corner $at: $line"
            }
        }
    }
}
close $out
exit $failed
