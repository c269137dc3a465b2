#!/usr/bin/env bash
# midway_verdict.sh NAME PLANT_LOG RESULTS
# The result line of a check run on an input garbled part way through its
# cells (tests/midway_plant.tcl; PLANT_LOG: "PLANTED AT what", AT the cell,
# CELL or CELL:CHECK, of the first line the garble must fail; RESULTS: the
# check's lines from tests/run_check).  PASS only when every line before
# AT's first line passes, and that line and every line after it fail: the
# check judged the cells before the garble and failed the rest, none lost.
name=$1 plant=$2 results=$3
planted=$(sed -n 's/^PLANTED //p' "$plant")
[ -n "$planted" ] || { echo "midway_verdict: $name: nothing planted (see $plant)" >&2; exit 1; }
at=${planted%% *} what=${planted#* }
[[ $at == *:* ]] || at=$at:
acell=${at%%:*} acheck=${at#*:}
before=0 bad=() failed=() seen=""
while read -r st who check rest; do
    if [ -z "$seen" ] && [ "$who" = "$acell" ] && { [ -z "$acheck" ] || [ "$check" = "$acheck" ]; }; then
        seen=yes
    fi
    if [ -z "$seen" ]; then
        if [ "$st" = PASS ]; then before=$((before + 1)); else bad+=("$who $check failed before $at"); fi
    elif [ "$st" = FAIL ]; then
        [[ $rest == "the command exited "* ]] || failed+=("$who")
    else
        bad+=("$who $check passed after $at")
    fi
done < "$results"
[ -n "$seen" ] || bad+=("no line for $at")
if [ ${#bad[@]} -eq 0 ]; then st=PASS; else st=FAIL; fi
exit_line=$(grep -m1 ' the command exited ' "$results" | sed 's/^FAIL [^ ]* [^ ]* //' | cut -c1-200)
echo "$st $acell damage_midway_$name planted $what; $before lines before it pass, ${#failed[@]} from it on fail ($(printf '%s ' "${failed[@]}" | sed 's/ $//'))${bad:+; wrong: $(printf '%s; ' "${bad[@]}" | sed 's/; $//')}${exit_line:+; $exit_line}"
