#!/bin/sh
# usage: linearise.sh RAW LISTING TEMP DECK
# ngspice's control language takes `>` and `$` for itself, so the decks call this script rather than a
# pipeline on a shell line.
set -eu

if [ $# -ne 4 ]; then
    echo "usage: linearise.sh RAW LISTING TEMP DECK" >&2
    exit 2
fi
raw=$1
listing=$2
temp=$3
deck=$4

rm -f "$deck" "$deck.nodeset" "$deck.part"
trap 'rm -f "$deck.nodeset" "$deck.part"' EXIT

if ! printf '%s\n' "$temp" | grep -Eq '^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'; then
    echo "linearise.sh: the temperature '$temp' is not a number" >&2
    exit 1
fi
for file in "$raw" "$listing"; do
    if [ ! -s "$file" ]; then
        echo "linearise.sh: $file is missing or empty" >&2
        exit 1
    fi
done
# a file cut inside its last number still parses, so a whole file must end its last line
if [ "$(tail -c 1 "$raw" | od -An -c | tr -d ' ')" != '\n' ]; then
    echo "linearise.sh: $raw does not end its last line, so it may be cut" >&2
    exit 1
fi

# nodeset of the last point
awk -v file="$raw" '
function fail(message) {
    print "linearise.sh: " file ": " message > "/dev/stderr"
    failed = 1
    exit 1
}
function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}
/^Flags:/ { if ($2 != "real") fail("holds " $2 " data, not real") }
/^No\. Variables:/ { variables = $3 }
/^No\. Points:/ { points = $3 }
/^Variables:/ { section = "variables"; next }
/^Values:/ { section = "values"; next }
section == "variables" { name[$1] = $2; type[$1] = $3; listed++; next }
section == "values" && NF == 0 { next }
section == "values" && NF == 2 {
    if (rows > 0 && count != variables) fail("point " rows - 1 " holds " count " of " variables " values")
    if (!number($1) || $1 != rows) fail("point " rows " is numbered " $1)
    rows++
    count = 0
    $0 = $2
}
section == "values" {
    if (NF != 1 || !number($1)) fail("point " rows - 1 " holds \"" $0 "\", not a number")
    value[count++] = $1
}
END {
    if (failed) exit 1
    if (variables == 0 || listed != variables) fail("lists " listed + 0 " of " variables + 0 " variables")
    if (rows == 0 || rows != points) fail("holds " rows + 0 " of " points + 0 " points")
    if (count != variables) fail("its last point holds " count " of " variables " values")
    for (i = 1; i < variables; i++) {
        # internal nodes of a device (the body nodes of the transistor model) take no nodeset
        if (type[i] != "voltage" || name[i] !~ /^v\(.*\)$/ || name[i] ~ /#/)
            continue
        node = substr(name[i], 3, length(name[i]) - 3)
        printf ".nodeset v(%s)=%.12g\n", node, value[i]
        written++
    }
    if (written == 0) fail("holds no node voltage")
}' "$raw" > "$deck.nodeset"

# the circuit up to its .end, then the nodeset and the temperature, which the listing leaves out
if ! grep -q '^\.end *$' "$listing"; then
    echo "linearise.sh: $listing has no .end line, so it may be cut" >&2
    exit 1
fi
awk '/^\.end *$/ { exit } { print }' "$listing" > "$deck.part"
cat "$deck.nodeset" >> "$deck.part"
printf '.temp %s\n.end\n' "$temp" >> "$deck.part"
mv "$deck.part" "$deck"
