#!/bin/sh
# controller bench in verilator around the model, then the reset test in icarus
set -u
dir=${SIGNOFF_DIR:-.}
status=0

run() {
    make -s -C rtl "$1" >"$dir/$1.log" 2>&1
}

# a part that prints no figure has not run, whatever make returned
figure() {
    part=$1 name=$2 number=${3:-'[0-9]+'}
    line=$(grep -E "^$name = $number\$" "$dir/$part.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "rtl: make -C rtl $part printed no $name (see $dir/$part.log)" >&2
        tail -n 20 "$dir/$part.log" >&2
        status=1
    else
        echo "$line"
    fi
}

run bench
figure bench failures
figure bench retrim_cases
figure bench retrim_misses
figure bench retrim_reach_lsb '[0-9]+\.[0-9]+'
run reset
figure reset unknown_outputs
exit $status
