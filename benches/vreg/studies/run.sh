#!/bin/bash
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
studies=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$studies/../../.." && pwd)
export OMP_NUM_THREADS=1

if [ $# -eq 0 ]; then
    set -- "$studies"/*.spice
fi

status=0
for deck in "$@"; do
    name=$(basename "$deck" .spice)
    folder="$root/build/studies/$name"
    mkdir -p "$folder"
    printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n' "$PDK_ROOT" > "$folder/kit.spice"
    cp "$studies/$name.spice" "$folder/"
    # STUDY_NGBEHAVIOR=hsa runs a deck in the compatibility mode that signoff starts ngspice in
    printf 'set num_threads=1\n%s' "${STUDY_NGBEHAVIOR:+set ngbehavior=$STUDY_NGBEHAVIOR
}" > "$folder/.spiceinit"

    echo "$name"
    if (cd "$folder" && ngspice -b "$name.spice" > "$name.log" 2>&1); then
        grep -E '^[a-z0-9_]+ = ' "$folder/$name.log" || true
    else
        echo "ngspice failed, see $folder/$name.log"
        status=1
    fi
done
exit $status
