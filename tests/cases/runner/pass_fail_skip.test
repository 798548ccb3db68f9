# a pass, a failure and a skip: 1 passed, 2 failed
test fixture-pass "passes" -body {expr {1 + 1}} -result 2
test fixture-fail "fails" -body {expr {1 + 1}} -result 3
test fixture-skip "skipped" -constraints noSuchConstraint -body {expr 1} -result 1
cleanupTests
