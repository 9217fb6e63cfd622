#!/bin/sh
# stands in for ngspice in the tests of the sizing: it writes every raw file that the deck asks for, cut short
for name in $(sed -n 's/^write \(.*\.raw\)$/\1/p' "$2"); do
    printf 'Title: cut\nDate: today\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n' > "$name"
done
echo "ngspice-45 done"
