#!/usr/bin/env bash
set -u

if [ "$#" -eq 0 ]; then
    echo "usage: $0 HBT_LIBERTY..." >&2
    exit 2
fi

export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# READ EACH LIBRARY
# No design maps the HBT cells yet, so Yosys reads each library twice, as blackboxes and as
# modules built from the cells' functions; any warning or error fails.
for liberty in "$@"; do
    if [ ! -r "$liberty" ]; then
        echo "FAIL $liberty: cannot read the file" >&2
        exit 1
    fi
    path="$(cd "$(dirname "$liberty")" && pwd)/$(basename "$liberty")"
    run=$(mktemp -d /tmp/read_hbt.XXXXXX)
    log=$run/yosys.log
    (cd "$run" && yosys -q -l "$log" -p "read_liberty -lib $path; read_liberty -overwrite $path; stat" > "$run/console.txt" 2>&1)
    status=$?
    findings=$(grep -n -i -E 'warning|error' "$log" "$run/console.txt" 2>/dev/null)
    if [ "$status" -ne 0 ] || [ -n "$findings" ] || [ ! -s "$log" ]; then
        echo "FAIL $liberty: yosys exit status $status, log kept in $run" >&2
        [ -n "$findings" ] && echo "$findings" >&2
        exit 1
    fi
    echo "PASS $liberty read by Yosys with no warning"
    rm -rf "$run"
done
