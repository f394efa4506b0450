#!/usr/bin/env bash
set -u

if [ "$#" -eq 0 ]; then
    echo "usage: $0 LIBERTY..." >&2
    exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

# ABC fails on long temporary paths, and yosys wants a terminal type
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

status=0
for liberty in "$@"; do
    if [ ! -r "$liberty" ]; then
        echo "FAIL $liberty: cannot read the file" >&2
        status=1
        continue
    fi
    liberty=$(cd "$(dirname "$liberty")" && pwd)/$(basename "$liberty")

    run=$(mktemp -d /tmp/map_pads.XXXXXX)
    log=$run/yosys.log
    (cd "$run" && yosys -q -l "$log" -p "tcl $here/map_pads.tcl $liberty" > "$run/console.txt" 2>&1)
    yosys_status=$?

    findings=$(grep -n -i -E 'warning|error' "$log" "$run/console.txt" 2>/dev/null)
    if [ "$yosys_status" -ne 0 ] || [ -n "$findings" ] || [ ! -s "$log" ]; then
        echo "FAIL $liberty: yosys exit status $yosys_status, log kept in $run" >&2
        [ -n "$findings" ] && echo "$findings" >&2
        status=1
        continue
    fi

    echo "PASS $liberty"
    grep -E 'Chip area' "$log"
    rm -rf "$run"
done

exit "$status"
