#!/bin/sh
# The study's runs, each printing its loop figures under a line naming it;
# the whole node table of the first run comes before.
set -eu
cd "$(dirname "$0")/../.."
run() {
    lines=$1
    shift
    echo "== $*"
    tclsh studies/mainloop/study.tcl "$@" | tail -n "$lines"
}
run 400 tt_27
for kind in all reciprocal conductance charge; do
    run 3 tt_27 devices $kind
done
for group in "M5 M6 M7 M8" "M5 M6" "M7 M8" "M1 M2" "M3 M4" "MN MP" "MI MD" "M9 M10" "MSN MSI" "M0"; do
    run 1 tt_27 devices charge only "$group"
done
for node in vcn vcp sx sy xf yf dn dp tail f1 f2; do
    run 3 tt_27 hold $node
done
for corner in tt_m20 tt_85 ss_m20 ss_85 ff_m20 ff_85 sf_m20 sf_85 fs_m20 fs_85; do
    run 3 $corner
    run 1 $corner devices all
done
