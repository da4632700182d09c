# Written for tests/extract.test: no corner at all.
kind = "analog"
