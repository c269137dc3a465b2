#!/usr/bin/env bash
# report.sh RESULT_FILE...: prints every check line and the closing count; a
# missing result file is a failed check.  Exits non-zero on any failure.
pass=0 fail=0
for f in "$@"; do
    if [ ! -s "$f" ]; then
        echo "FAIL $(basename "$f") result missing (its make step failed)"
        fail=$((fail + 1))
        continue
    fi
    while IFS= read -r line; do
        echo "$line"
        case $line in PASS\ *) pass=$((pass + 1));; *) fail=$((fail + 1));; esac
    done < "$f"
done
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
