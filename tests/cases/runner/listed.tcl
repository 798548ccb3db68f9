# a pass and a failure for the listed misses, copied in as listed.test
test fixture-kept "passes" -body {expr {1 + 1}} -result 2
test fixture-listed "fails" -body {expr {1 + 1}} -result 3
cleanupTests
