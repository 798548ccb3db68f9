namespace eval rt {}

# scratch root from tests/cases/runner; PENDING - writes no signoff/pending
proc rt::root {{tests *.test} {pending ""}} {
    set root [file normalize [file join $doric::build root]]
    file delete -force $root
    file mkdir [file join $root tests] [file join $root doric] [file join $root signoff]
    file copy tests/run.tcl [file join $root tests run.tcl]
    foreach f [glob -directory doric *.tcl] {
        file copy $f [file join $root doric]
    }
    foreach f [glob -directory [file join tests cases runner] $tests] {
        file copy $f [file join $root tests [file rootname [file tail $f]].test]
    }
    if {$pending ne "-"} {
        set fh [open [file join $root signoff pending] w]
        puts -nonewline $fh $pending
        close $fh
    }
    return [file join $root tests run.tcl]
}

# exit code and last line of the scratch runner
proc rt::run {line {tests *.test} {pending ""}} {
    set runner [rt::root $tests $pending]
    set old $::env(DORIC_MAGIC)
    # unset DORIC_TEST_FILE: this file runs as a child, and the scratch
    # runner must start as a parent
    set file $::env(DORIC_TEST_FILE)
    unset ::env(DORIC_TEST_FILE)
    set ::env(DORIC_MAGIC) $line
    set rc [catch {exec {*}$old $runner </dev/null 2>@1} out opts]
    set ::env(DORIC_MAGIC) $old
    set ::env(DORIC_TEST_FILE) $file
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { return [list "did not run" $out] }
        set code [lindex $ec 2]
    }
    # drop the line that exec adds for a non-zero exit
    regsub {\n?child process exited abnormally$} $out {} out
    set last [lindex [split [string trimright $out \n] \n] end]
    return [list $code $last]
}

# by hand: pass_fail_skip 1 passed, 2 failed (the skip fails); broken
# 1 passed, 1 failed; early_exit 0 passed, 1 failed; kit 1 passed; so
# '3 passed, 4 failed' and exit 1
test runner-counts "the runner counts passes, failures, skips, a broken file and an early exit; exit 1" -body {
    rt::run $::env(DORIC_MAGIC)
} -result {1 {3 passed, 4 failed}}

# $PDK_ROOT as a shell's single quotes keep it; unexpanded, kit.test fails
test runner-pdk-root "a Magic command line that holds \$PDK_ROOT unexpanded counts the same" -body {
    if {![info exists ::env(PDK_ROOT)] || [string first $::env(PDK_ROOT) $::env(DORIC_MAGIC)] < 0} {
        return "DORIC_MAGIC does not hold PDK_ROOT's value"
    }
    rt::run [string map [list $::env(PDK_ROOT) {$PDK_ROOT}] $::env(DORIC_MAGIC)]
} -result {1 {3 passed, 4 failed}}

# listed misses. by hand over listed.test: 1 passed, 1 failed whatever the
# list says; exit 0 only when the failed case is listed and no listed case
# passed
test runner-miss-listed "a failed case listed as a miss leaves the exit at 0" -body {
    rt::run $::env(DORIC_MAGIC) listed.tcl "miss:test:fixture-listed  a listed miss\n"
} -result {0 {1 passed, 1 failed}}

test runner-miss-unlisted "a failed case that is not listed makes the exit 1" -body {
    rt::run $::env(DORIC_MAGIC) listed.tcl "miss:test:fixture-other  another case\n"
} -result {1 {1 passed, 1 failed}}

test runner-miss-stale "a listed case that passes makes the exit 1" -body {
    rt::run $::env(DORIC_MAGIC) listed.tcl "miss:test:fixture-listed  a listed miss\nmiss:test:fixture-kept  it passes now\n"
} -result {1 {1 passed, 1 failed}}

# the file's one failure is lost with its count, so the listed miss must not cancel it
test runner-miss-then-crash "a listed miss in a file that ends before its count makes the exit 1" -body {
    rt::run $::env(DORIC_MAGIC) listed_crash.tcl "miss:test:fixture-listed  a listed miss\n"
} -result {1 {0 passed, 1 failed}}

test runner-miss-pytest "a row naming a pytest case (test_*) is left to pytest: no stale row here" -body {
    rt::run $::env(DORIC_MAGIC) listed.tcl "miss:test:fixture-listed  a listed miss\nmiss:test:test_elsewhere  a pytest case\n"
} -result {0 {1 passed, 1 failed}}

test runner-no-pending "no signoff/pending: the run fails" -body {
    rt::run $::env(DORIC_MAGIC) listed.tcl -
} -result {1 {0 passed, 1 failed}}

cleanupTests
