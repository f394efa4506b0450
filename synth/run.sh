#!/usr/bin/env bash
set -u

if [ "$#" -eq 0 ]; then
    echo "usage: $0 PAD_LIBERTY..." >&2
    exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

# ABC fails on long temporary paths, and yosys wants a terminal type
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

libraries=()
for liberty in "$@"; do
    if [ ! -r "$liberty" ]; then
        echo "FAIL $liberty: cannot read the file" >&2
        exit 1
    fi
    libraries+=("$(cd "$(dirname "$liberty")" && pwd)/$(basename "$liberty")")
done

# DESIGNS
# the small pad design, and the pad ring that OpenSTA and ngspice time
for design in "pad_top $here/pad_top.v" "pad_ring $here/../sta/pad_ring.v"; do
    read -r top file <<< "$design"
    run=$(mktemp -d /tmp/map_pads.XXXXXX)
    log=$run/yosys.log
    (cd "$run" && yosys -q -l "$log" -p "tcl $here/map_pads.tcl $top $file ${libraries[*]}" > "$run/console.txt" 2>&1)
    yosys_status=$?

    findings=$(grep -n -i -E 'warning|error' "$log" "$run/console.txt" 2>/dev/null)
    if [ "$yosys_status" -ne 0 ] || [ -n "$findings" ] || [ ! -s "$log" ]; then
        echo "FAIL $top with ${libraries[*]}: yosys exit status $yosys_status, log kept in $run" >&2
        [ -n "$findings" ] && echo "$findings" >&2
        exit 1
    fi

    echo "PASS $top with ${libraries[*]}"
    grep -E 'Chip area|sg13g2_IOPad' "$log"
    rm -rf "$run"
done
