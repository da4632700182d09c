#!/bin/sh
# Runs every trial line of a trials file (TRIAL BENCH CORNER ?EDIT VALUE ...?,
# '#' starts a comment) through studies/classab/study.tcl, GORVIK_JOBS at
# once (4 unless set), and appends what each prints to RESULTS.
#   sh studies/classab/run.sh TRIALS RESULTS
set -eu
[ $# -eq 2 ] || { echo "usage: sh studies/classab/run.sh TRIALS RESULTS" >&2; exit 2; }
[ -r "$1" ] || { echo "trials file $1 is missing" >&2; exit 2; }
cd "$(dirname "$0")/../.."
grep -v '^[[:space:]]*#' "$1" | grep -v '^[[:space:]]*$' |
    xargs -d '\n' -n 1 -P "${GORVIK_JOBS:-4}" tclsh studies/classab/study.tcl >> "$2"
