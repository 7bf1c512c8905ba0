# ---------------------------------------------------------------------------
# harness.test   listed misses in the test runner
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests harness]
file delete -force $scratch

# A tree with the runner, a pending list and one test file, run in a child
proc run_tree {name pending tests} {
    global root scratch
    set tree [file join $scratch $name]
    file mkdir [file join $tree tests] [file join $tree signoff]
    file copy [file join $root tests all.tcl] [file join $tree tests all.tcl]
    if {$pending ne ""} {
        set channel [open [file join $tree signoff pending] w]
        puts $channel $pending
        close $channel
    }
    set channel [open [file join $tree tests cases.test] w]
    puts $channel "package require tcltest 2.5\nnamespace import ::tcltest::*\n$tests\ncleanupTests"
    close $channel

    set status [catch {exec [info nameofexecutable] [file join $tree tests all.tcl] 2>@1} output]
    set lines [lsearch -all -inline -regexp [split $output \n] {passed|listed|missed|error}]
    return [list $status $lines]
}

set passing {test plain {passes} -body {expr 1} -result 1}
set failing {test known_case {fails} -body {expr 1} -result 2}

test harness-1.1 {a listed test that fails is missed, not failed} -body {
    run_tree missed "shoal:miss:known_case  reason" "$passing\n$failing"
} -result {0 {{==== known_case missed, as listed in signoff/pending} {listed misses: known_case} {1 passed, 0 failed, 0 skipped}}}

test harness-1.2 {a listed test that passes fails the run} -body {
    run_tree passes "shoal:miss:plain  reason" $passing
} -result {1 {{==== plain passes but is listed as a miss: drop its row from signoff/pending} {0 passed, 1 failed, 0 skipped}}}

test harness-1.3 {an unlisted test that fails fails the run} -body {
    run_tree unlisted "shoal:miss:other  reason" "$passing\n$failing"
} -result {1 {{1 passed, 1 failed, 0 skipped}}}

test harness-1.4 {a runner without its pending list fails} -body {
    lindex [run_tree nopending "" $passing] 0
} -result 1

cleanupTests
