#!/usr/bin/env bash
# lef_verdict.sh NAME CHECK[:RULE|=PASS] PLANT_LOG CHECK_LOG
# The result line of a planted damage: PASS only when CHECK reported FAIL on
# the damaged copy, naming RULE when one is given, or, for a plant just
# inside the check's limit (CHECK=PASS), when CHECK reported PASS (PLANT_LOG:
# "PLANTED CELL WHAT"; CHECK_LOG: RESULT lines).
name=$1 check=${2%%[:=]*} rule=${2#*:} plant=$3 log=$4
[ "$rule" = "$2" ] && rule=""
want=FAIL
[ "$2" = "$check=PASS" ] && want=PASS
planted=$(sed -n 's/^PLANTED //p' "$plant")
cell=${planted%% *} what=${planted#* }
said=$(sed -n "s/^RESULT \([A-Z]*\) [^ ]* $check /\1: /p" "$log")
if [ -z "$planted" ]; then
    st=FAIL said="could not plant (see $plant)"
elif [[ $said == $want:* ]] && [[ $said == *"$rule"* ]]; then
    st=PASS
else
    st=FAIL said=${said:-"no result (see $log)"}
fi
echo "$st ${cell:--} damage_$name planted $what; $check says $said"
