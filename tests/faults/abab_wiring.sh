#!/bin/sh
# Deliberate test bug, planted in a copy: builds mirror_phvt (ABBA, two fingers a unit) with a library
# patched to draw it ABAB, and expects the centroid check to fail it by exactly one unit pitch.
# Run from the project's root after make; the copy stays under build/planted/abab.
set -eu
copy=build/planted/abab
sh tests/faults/patched_copy.sh tests/faults/abab_wiring.patch "$copy"
"$copy/inset-bridge" build tests/cases/patterns/mirror_phvt.toml "$copy/cells" > /dev/null

# one unit is two fingers, each a 350 nm gate and a 290 nm region (a 170 nm contact with 60 nm either side)
pitch=$((2 * (350 + 170 + 2 * 60)))
if target/release/inset-bridge check tests/cases/patterns/mirror_phvt.toml "$copy/cells/mirror_phvt.gds" > "$copy/check.txt"; then
    echo "abab_wiring: the centroid check passed a cell wired ABAB"
    exit 1
fi
if ! grep -q "centroid mirror_phvt: largest distance $pitch nm" "$copy/check.txt"; then
    echo "abab_wiring: expected a distance of $pitch nm, the check printed:"
    cat "$copy/check.txt"
    exit 1
fi
echo "abab_wiring: caught, $pitch nm"
