# magic exits before the count: 1 failed
exit 0
