#!/bin/sh
# Exit status of a signoff sim run at tt for make: 0 when every row that it
# reports as missed stands in signoff/pending, 1 otherwise.
# usage: open_rows.sh STATUS LOG
status=$1
log=$2
test -s "$log" || { echo "make: no signoff log $log" >&2; exit 1; }
test "$status" -eq 0 && exit 0

# any run or row without a value fails
if grep -q "not measured\|SIGNOFF ERROR\|Traceback" "$log"; then
    echo "make: a row was not measured, see $log" >&2
    exit 1
fi

missed=$(sed -n 's/^row \([A-Za-z0-9_]*\), missed.*/\1/p' "$log" | sort -u)
test -n "$missed" || { echo "make: signoff sim exited $status with no missed row, see $log" >&2; exit 1; }
result=0
for row in $missed; do
    if grep -q "^lednam:spec:$row " signoff/pending; then
        echo "make: $row is missed and stands in signoff/pending"
    else
        echo "make: $row is missed" >&2
        result=1
    fi
done
exit $result
