namespace eval pdrs0 {}
