#!/usr/bin/env bash
# figures_current.sh COMMITTED RUN [CHECK]: the committed list of figures not
# yet met and parts not built names the same rows as the one this run wrote (values may move
# in their last digits from run to run; a figure that is met, or newly
# missed, must change the committed list).  One line for CHECK (default
# figures_current).
committed=$1 run=$2 check=${3:-figures_current}
# every row's first cell but the header's
figs() { sed -n 's/^| \([^|]*\) |.*/\1/p' "$1" | sed 's/ *$//' | grep -vx -e figure -e --- | sort; }
if [ ! -s "$run" ]; then
    echo "FAIL - $check no list from this run ($run)"
    exit 0
fi
only_c=$(comm -23 <(figs "$committed") <(figs "$run"))
only_r=$(comm -13 <(figs "$committed") <(figs "$run"))
n=$(figs "$run" | grep -c .)
if [ -z "$only_c$only_r" ]; then
    echo "PASS - $check $n figures not met, the same as $committed names"
else
    echo "FAIL - $check $committed differs from this run's list:" \
        "${only_c:+met now or not measured: $(tr '\n' ';' <<< "$only_c")}" \
        "${only_r:+missed, not listed: $(tr '\n' ';' <<< "$only_r")}"
fi
