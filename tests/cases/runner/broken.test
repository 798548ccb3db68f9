# a pass, then an error that stops the file: 1 passed, 1 failed
test fixture-before-break "passes" -body {expr 1} -result 1
error "this file stops here"
