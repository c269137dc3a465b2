#!/usr/bin/env bash
# badinput.sh CELLDIR DIR: bad requests to bin/lasso each end in one line on
# stderr naming the parameter and the allowed values, a non-zero exit, and an
# output folder left exactly as it was.  Prints one RESULT line per case; the
# last case is the damage twin: a valid request must be reported as not rejected.
cells=$1 dir=$2
here=$(cd "$(dirname "$0")/.." && pwd)

# judge PARAM ARGS...: "ok <message>" when rejected as required, else "bad <why>"
judge() {
    local param=$1; shift
    local out=$dir/out
    rm -rf "$out" && mkdir -p "$out"
    cp "$cells"/lasso__inv_1.* "$out"/
    local before after
    before=$(cd "$out" && ls -A | xargs md5sum)
    "$here/bin/lasso" -o "$out" "$@" > "$dir/stdout" 2> "$dir/stderr"
    local rc=$?
    after=$(cd "$out" && ls -A | xargs md5sum)
    local msg lines
    msg=$(cat "$dir/stderr")
    lines=$(grep -c . "$dir/stderr")
    if [ $rc -eq 0 ]; then echo "bad accepted (exit 0)"
    elif [ "$lines" -ne 1 ]; then echo "bad $lines lines on stderr"
    elif ! grep -q "^lasso: $param: .*(allowed: " <<< "$msg"; then echo "bad message does not name $param and the allowed values: $msg"
    elif [ "$before" != "$after" ]; then echo "bad output folder changed"
    else echo "ok $msg"
    fi
}

case_() {
    local name=$1 param=$2; shift 2
    local v; v=$(judge "$param" "$@")
    echo "$([ "${v%% *}" = ok ] && echo PASS || echo FAIL) bin/lasso badinput_$name '$*': ${v#* }"
}

mkdir -p "$dir"
case_ cell      cell     nand 2
case_ drive0    drive    inv 0
case_ drive_neg drive    inv -2
case_ drive_nan drive    inv two
case_ drive_new drive    dls_inv 3
case_ flavour   flavour  dls_inv 2 flavour MPT=pfet_01v8_lvt
case_ role      role     dls_inv 2 w MXX=0.5
case_ w_rule    w        inv 1 w MN=0.30
case_ w_nan     w        inv 1 w MN=wide
v=$(judge drive inv 1)
echo "$([ "${v%% *}" = bad ] && echo PASS || echo FAIL) bin/lasso badinput_twin damage: the valid call 'inv 1' fed to this check is reported: ${v#* }"
