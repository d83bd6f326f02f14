#!/bin/sh
# Deliberate test bug, planted in a copy: builds split_abaaba with a library that tries only the fewest
# breaks, and expects the build to be refused with the drawn distance and to write nothing.
# Run from the project's root; the copy stays under build/planted/fewest.
set -eu
copy=build/planted/fewest
sh tests/faults/patched_copy.sh tests/faults/fewest_breaks.patch "$copy"

# The fewest breaks cut ABAABA as AB, AAB and A. A break adds a 290 nm region and the 270 nm diffusion
# space of difftap.3 to every unit after it. The A units carry 0, 1, 1 and 2 breaks, 1 on average, and
# the B units 0 and 1, 0.5 on average, so the centroids part by 0.5 * 560 = 280 nm.
distance=$(((290 + 270) / 2))
expected="pattern \"ABAABA\": the drawn gate centroids part in every placement of the breaks (fewest breaks: MA and MB $distance nm apart)"
if "$copy/inset-bridge" build tests/cases/patterns/split_abaaba.toml "$copy/cells" > "$copy/build.txt" 2>&1; then
    echo "fewest_breaks: the build accepted split_abaaba with only the fewest breaks"
    exit 1
fi
if ! grep -qF "$expected" "$copy/build.txt"; then
    echo "fewest_breaks: expected the refusal at $distance nm, the build printed:"
    cat "$copy/build.txt"
    exit 1
fi
if [ -e "$copy/cells" ]; then
    echo "fewest_breaks: the refused build wrote $copy/cells"
    exit 1
fi
echo "fewest_breaks: refused, $distance nm"
