# The ngspice runner of the whole-circuit benches: finishing, failing and deadlocked runs

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]
set cases [file join $here cases]
set scratch [makeDirectory bench_runs]

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

test bench-1.1 {a run that finishes leaves its output in the log} -body {
    set log [file join $scratch finishes.log]
    bench::ngspice [file join $cases finishes.sh] $log sh
    slurp $log
} -match glob -result "run of *finishes.sh\nNote: Simulation executed from .control section\n"

test bench-1.2 {a run that exits non-zero fails} -body {
    set log [file join $scratch fails.log]
    bench::ngspice exit_3 $log {sh -c {echo partial; exit 3}}
} -returnCodes error -match glob -result "ngspice failed on exit_3 *"

test bench-1.3 {ngspice's own error messages fail the run} -body {
    set log [file join $scratch reported.log]
    bench::ngspice step $log {sh -c {echo "doAnalyses: TRAN:  Timestep too small"}}
} -returnCodes error -match glob -result "ngspice reported 'doAnalyses: ' on step *"

# Fewer polls keep this case short; the deadlock is the same.
test bench-1.4 {a deadlocked run is stopped and fails} -setup {
    rename bench::deadlock_polls saved_polls
    proc bench::deadlock_polls {} { return 2 }
} -body {
    set log [file join $scratch deadlock.log]
    set code [catch {bench::ngspice [file join $cases deadlock.py] $log python3} message]
    list $code [string match "ngspice deadlocked on *" $message] \
        [regexp -all {deadlocked on .* \(every thread waiting} [slurp $log]]
} -cleanup {
    rename bench::deadlock_polls {}
    rename saved_polls bench::deadlock_polls
} -result {1 1 1}

test bench-1.5 {a logic bridge that could not open the compiled logic fails the run} -body {
    set log [file join $scratch bridge.log]
    bench::ngspice vvp $log {sh -c {echo "/tmp/a/logic: Unable to open input file."}}
} -returnCodes error -match glob -result "ngspice reported 'Unable to open input file' on vvp *"

removeDirectory bench_runs
cleanupTests
