# Runs every tests/*.test; exits non-zero on any failure

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here {*}$argv

# Deferred reporting, so that each file's own cleanup keeps the counts.
set ::tcltest::testSingleFile false

set files [lsort [::tcltest::GetMatchingFiles]]
set file_errors 0
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr file_errors
}
foreach file $files {
    puts [file tail $file]
    incr ::tcltest::numTestFiles
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "[file tail $file] stopped: $message"
        incr file_errors
    }
}

# A test file that stops with an error counts as one failure.
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $file_errors}]
::tcltest::cleanupTests 1
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
