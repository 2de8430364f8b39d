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

# Fewer polls and attempts keep this case short; the deadlock is the same.
test bench-1.4 {a deadlocked run is stopped and started again, and the last allowed deadlock fails} -setup {
    rename bench::deadlock_polls saved_polls
    proc bench::deadlock_polls {} { return 2 }
    rename bench::deadlock_attempts saved_attempts
    proc bench::deadlock_attempts {} { return 3 }
} -body {
    set log [file join $scratch deadlock.log]
    set code [catch {bench::ngspice [file join $cases deadlock.py] $log python3} message]
    set notes [regexp -all {deadlocked \(every thread waiting} [slurp $log]]
    list $code [string match "ngspice deadlocked 3 times on *" $message] $notes
} -cleanup {
    rename bench::deadlock_polls {}
    rename saved_polls bench::deadlock_polls
    rename bench::deadlock_attempts {}
    rename saved_attempts bench::deadlock_attempts
} -result {1 1 3}

removeDirectory bench_runs
cleanupTests
