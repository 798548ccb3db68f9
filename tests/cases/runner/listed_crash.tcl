# a listed failure, then magic ends before the count; copied in as listed_crash.test
test fixture-listed "fails" -body {expr {1 + 1}} -result 3
exit 0
