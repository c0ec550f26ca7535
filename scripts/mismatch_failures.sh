#!/bin/sh
# usage: mismatch_failures.sh VALUES_CSV ROW SAMPLES
# Lists every sample of ROW in a signoff values.csv whose event count is not 0, and exits 1 if there is
# one, if the row has other than SAMPLES samples, or if a line of the row can't be read.
set -eu

if [ $# -ne 3 ]; then
    echo "usage: $0 VALUES_CSV ROW SAMPLES" >&2
    exit 2
fi
values=$1 row=$2 expected=$3
if [ ! -s "$values" ]; then
    echo "$values: no such file, or empty" >&2
    exit 1
fi

# The table is written with CRLF line ends.
awk -F, -v row="$row" -v expected="$expected" '
    { sub(/\r$/, "") }
    NR == 1 {
        if ($0 != "row,where,value,unit,netlist") { print FILENAME ": not a signoff values table" > "/dev/stderr"; bad = 1; exit }
        next
    }
    $1 != row { next }
    NF != 5 || $3 !~ /^[0-9]+(\.0*)?$/ || $4 != "events" {
        print FILENAME ":" NR ": unread line: " $0 > "/dev/stderr"; bad = 1; next
    }
    {
        samples++
        if ($3 + 0 != 0) { failed++; print "failed: " $2 ", " $3 + 0 " events" }
    }
    END {
        if (bad) exit 1
        printf "%s: %d of %d samples failed\n", row, failed, samples
        if (samples != expected) { printf "%s: %d samples where %d were asked for\n", row, samples, expected > "/dev/stderr"; exit 1 }
        exit (failed > 0)
    }
' "$values"
