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
    env $LASSO_ENV "$here/bin/lasso" -o "$out" "$@" > "$dir/stdout" 2> "$dir/stderr"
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
case_ cell        cell     nand 2
case_ drive0      drive    inv 0
case_ drive_neg   drive    inv -2
case_ drive_nan   drive    inv two
case_ drive_fill  drive    fill 3
case_ flavour     flavour  dls_inv 2 flavour MPT=pfet_01v8_lvt
case_ flavour_bare flavour dls_inv 2 flavour
case_ flavour_mix flavour  inv 1 flavour MP=pfet_01v8_hvt MN=nfet_01v8_lvt
case_ role        role     dls_inv 2 w MXX=0.5
case_ role_twice  w        inv 1 w MN=0.5 MN=0.6
case_ w_rule      w        inv 1 w MN=0.30
case_ w_hvtp      w        inv 1 flavour MP=pfet_01v8_hvt w MP=1.61
case_ w_nan       w        inv 1 w MN=wide
case_ w_exp       w        inv 1 w MN=1e0
case_ w_diffusion w        nand2 1 w MPA=1.00
case_ balance     balance  inv 1 balance=2
case_ balance_sup balance  fill 1 balance=0.1
case_ name        name     inv 1 w MN=0.5 name=9x
case_ name_clash  name     inv 4 w MN=0.8 name=lasso__inv_4
case_ word        argument inv 1 wide
case_ call        call     inv
# a kit that does not exist (the made-up name nokit), and a PDK_ROOT without sky130A
LASSO_ENV=PDK=nokit case_ pdk_nokit PDK inv 1
LASSO_ENV=PDK_ROOT=$dir/nokit case_ pdk_root PDK_ROOT inv 1
# -o without a folder (nothing to compare: no folder is named), and -h
msg=$(cd "$dir" && "$here/bin/lasso" -o 2>&1 >/dev/null); rc=$?
if [ $rc -ne 0 ] && [ "$(grep -c . <<< "$msg")" -eq 1 ] && grep -q '^lasso: -o: .*(allowed: ' <<< "$msg"; then
    echo "PASS bin/lasso badinput_o_alone '-o': $msg"
else
    echo "FAIL bin/lasso badinput_o_alone '-o': exit $rc, $msg"
fi
usage=$("$here/bin/lasso" -h 2>&1); rc=$?
if [ $rc -eq 0 ] && grep -q '^usage: lasso ' <<< "$usage"; then
    echo "PASS bin/lasso help '-h': exit 0, $(grep -c . <<< "$usage") lines of usage"
else
    echo "FAIL bin/lasso help '-h': exit $rc, $(head -1 <<< "$usage")"
fi
v=$(judge drive inv 1)
echo "$([ "${v%% *}" = bad ] && echo PASS || echo FAIL) bin/lasso badinput_twin damage: the valid call 'inv 1' fed to this check is reported: ${v#* }"
