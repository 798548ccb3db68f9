# the kit loaded in the child: $PDK_ROOT reached it expanded
test fixture-kit "sky130A is loaded" -body {magic::tech name} -result sky130A
cleanupTests
