#!/bin/sh
# controller bench in verilator around the model, then the reset test in icarus
set -u
dir=${SIGNOFF_DIR:-.}
status=0

# a part that prints no figure has not run, whatever make returned
figure() {
    part=$1 name=$2
    make -s -C rtl "$part" >"$dir/$part.log" 2>&1
    line=$(grep -E "^$name = [0-9]+\$" "$dir/$part.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "rtl: make -C rtl $part printed no $name (see $dir/$part.log)" >&2
        tail -n 20 "$dir/$part.log" >&2
        status=1
    else
        echo "$line"
    fi
}

figure bench failures
figure reset unknown_outputs
exit $status
