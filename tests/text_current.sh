#!/usr/bin/env bash
# text_current.sh NAME CHECK COMMITTED REGENERATED REMEDY [IGNORE]
# One RESULT line, check CHECK: the committed file equals the one this build
# regenerated, line for line (lines matching the extended regexp IGNORE
# aside); else how many lines differ, the first of them, and REMEDY.
name=$1 check=$2 committed=$3 built=$4 remedy=$5 ignore=${6:-'^$a'}
if [ ! -f "$committed" ]; then
    echo "RESULT FAIL $name $check $committed is not committed ($remedy)"
    exit 0
fi
if [ ! -f "$built" ]; then
    echo "RESULT FAIL $name $check $built was not made"
    exit 0
fi
kept() { grep -v -E "$ignore" "$1"; }
diffs=$(diff <(kept "$committed") <(kept "$built") | grep '^[<>]')
n=$(printf '%s' "$diffs" | grep -c '^[<>]')
if [ "$n" -eq 0 ]; then
    echo "RESULT PASS $name $check $(wc -l < "$built") lines of $committed equal to the regenerated $built"
else
    echo "RESULT FAIL $name $check $n lines of $committed differ from the regenerated $built ($remedy), first: $(head -1 <<< "$diffs" | cut -c1-120)"
fi
