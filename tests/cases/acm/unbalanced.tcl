# Written for tests/acm.test: not a Tcl dict.
kit sky130A
window {0.3
