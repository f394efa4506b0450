#!/usr/bin/env bash
# Fails when a row of the pending list names one of our accuracy gates, or when a row cannot be read.
set -u
list=${1:-signoff/pending}
if [ ! -r "$list" ]; then
    echo "cannot read $list" >&2
    exit 2
fi

# KEY AND REASON
garbled=$(awk 'NF > 0 && (NF < 2 || $1 !~ /^[A-Za-z0-9_*-]+(:[^ :]+)*$/) { print FILENAME ":" NR ": " $0 }' "$list")
if [ -n "$garbled" ]; then
    echo "rows without a key and a reason:" >&2
    echo "$garbled" >&2
    exit 2
fi

# LEFT-OUT UNITS
# A row that leaves a unit out names the cell, the corner and the measured error, and for a pad
# the level too; the HBT cells are characterised fresh alone.
unnamed=$(awk '
    function figure() { return $0 ~ /(^|[^A-Za-z0-9_.])([-+][0-9.]+%|[0-9.]+ ?(ps|ns|fF|pF|mV|mA|uA)([^A-Za-z]|$))/ }
    function corner() { return $0 ~ /(typ|slow|fast)_[0-9p]+V_[0-9p]+V_m?[0-9]+C/ }
    /left out/ && !(corner() && figure() && ((/sg13g2_[A-Za-z0-9]+/ && /level [0-9]+%/) || /(cml_buffer|cml_to_cmos|cmos_to_cml)/)) { print FILENAME ":" NR ": " $0 }' "$list")
if [ -n "$unnamed" ]; then
    echo "a row leaves a unit out without its cell, corner, level and measured error:" >&2
    echo "$unnamed" >&2
    exit 1
fi

# ACCURACY GATES
gates=$(awk '{ count = split($1, part, ":"); for (i = 1; i <= count; i++) if (part[i] ~ /^(kit_median|unseen|timed_path|playback|fill)/) { print FILENAME ":" NR ": " $0; break } }' "$list")
if [ -n "$gates" ]; then
    echo "an accuracy gate stands on the pending list:" >&2
    echo "$gates" >&2
    exit 1
fi
