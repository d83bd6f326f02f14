#!/usr/bin/env bash
# Tests of the table collector and of check_table.sh, on inputs made from the committed table
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

table=sizing/mos.table
scratch=build/test_characterise
rm -rf "$scratch"
mkdir -p "$scratch"
failures=0

expect() {
    local want=$1 name=$2 got
    shift 2
    if "$@" >"$scratch/$name.log" 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$want" ]; then
        echo "ok      $name"
    else
        echo "FAILED  $name: wanted $want, got $got (see $scratch/$name.log)"
        failures=$((failures + 1))
    fi
}

# edit RECORD_PATTERN AWK_ACTION: the committed table with the matching records changed
edit() {
    awk -v pattern="$1" "\$0 ~ pattern { $2 } { print }" "$table"
}

# check_table.sh
expect pass check_committed sizing/check_table.sh "$table"

direct() {
    awk -v device="$1" -v name="$2" '$1 == device && $2 == name { print $6; exit }' "$scratch/check_committed.log"
}
probe='^sat tt nfet_01v8 1 0 (1e-6|3e-6|1e-5) '
vgs_direct=$(direct nfet_01v8 vgs)
gm_direct=$(direct nfet_01v8 gm/id)
[ -n "$vgs_direct" ] && [ -n "$gm_direct" ] || { echo "FAILED  no direct op values in $scratch/check_committed.log"; exit 1; }
vgs_table=$(awk '$1 == "nfet_01v8" && $2 == "vgs" { print $4 }' "$scratch/check_committed.log")
gm_table=$(awk '$1 == "nfet_01v8" && $2 == "gm/id" { print $4 }' "$scratch/check_committed.log")

# shifting the three records by one amount shifts the quadratic by that amount
for case in "inside -0.0003" "past 0.0003"; do
    set -- $case
    edit "$probe" "\$7 = \$7 + ($vgs_direct + 0.004 + $2 - $vgs_table)" >"$scratch/vgs_$1.table"
    edit "$probe" "\$8 = \$8 + ($gm_direct * (1.02 + $2) - $gm_table)" >"$scratch/gm_$1.table"
done
expect pass check_vgs_just_inside sizing/check_table.sh "$scratch/vgs_inside.table"
expect fail check_vgs_just_past sizing/check_table.sh "$scratch/vgs_past.table"
expect pass check_gm_just_inside sizing/check_table.sh "$scratch/gm_inside.table"
expect fail check_gm_just_past sizing/check_table.sh "$scratch/gm_past.table"

edit '^sat tt pfet_01v8_lvt 1 0 ' 'swap = $8; $8 = $9; $9 = swap' >"$scratch/swapped.table"
expect fail check_swapped_columns sizing/check_table.sh "$scratch/swapped.table"
edit '^sat tt nfet_01v8_lvt 1 0 ' '$10 = 2 * $10' >"$scratch/doubled.table"
expect fail check_doubled_cgg sizing/check_table.sh "$scratch/doubled.table"
grep -v '^sat tt pfet_01v8 1 0 3e-6 ' "$table" >"$scratch/missing_record.table"
expect fail check_missing_record sizing/check_table.sh "$scratch/missing_record.table"
edit '^sat tt nfet_01v8 1 0 1e-6 ' '$7 = $7 "x"' >"$scratch/garbled.table"
expect fail check_garbled_record sizing/check_table.sh "$scratch/garbled.table"
edit '^sat tt nfet_01v8 1 0 1e-6 ' 'print' >"$scratch/twice.table"
expect fail check_record_twice sizing/check_table.sh "$scratch/twice.table"
expect fail check_missing_table sizing/check_table.sh "$scratch/absent.table"

# collector: run folders rebuilt from the table, with made-up mismatch samples of known spread
root=$scratch/runs
mkdir -p "$root/mismatch"
awk -v root="$root" '
    $1 == "sat" { print > (root "/" $2 "_" $3 ".log") }
    $1 == "tri" || $1 == "res" { print > (root "/" $2 "_nfet_01v8_lvt.log") }
    /^# no sat record/ { print "omit sat", $9, $10, $11, $12, $13 > (root "/" $9 "_" $10 ".log") }
' "$table"
for log in "$root"/*.log; do
    folder=${log%.log}
    mkdir -p "$folder"
    mv "$log" "$folder/ngspice.log"
    echo 0 >"$folder/status"
done
for device in nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_hvt; do
    for seed in $(seq 1 100); do
        folder=$root/mismatch/${device}_$seed
        mkdir -p "$folder"
        sign=$((seed % 2 * 2 - 1))
        echo "mmsample $device $seed $((sign * 2))e-3 $((-sign))e-3 $((sign * 3))e-3" >"$folder/ngspice.log"
        echo 0 >"$folder/status"
    done
done

expect pass collect_complete sizing/characterise.sh collect "$root" "$scratch/collected.table"
if ! diff <(grep -v '^mm \|^# mm ' "$table") <(grep -v '^mm \|^# mm ' "$scratch/collected.table") >"$scratch/collect_same.log"; then
    echo "FAILED  collect_same: the collected records differ from the table"
    failures=$((failures + 1))
else
    echo "ok      collect_same"
fi
# alternating +-2 mV and -+0.1 % over 100 samples give sigmas of 2 * sqrt(100 / 99)
if grep -qx 'mm nfet_01v8 4 1 2.01 0.1005' "$scratch/collected.table"; then
    echo "ok      collect_sigma"
else
    echo "FAILED  collect_sigma: $(grep '^mm nfet_01v8 ' "$scratch/collected.table" || echo no mm record)"
    failures=$((failures + 1))
fi

variant() {
    rm -rf "$scratch/variant"
    cp -r "$root" "$scratch/variant"
}
variant && sed -i '/^sat ss_hot pfet_01v8 2 0.3 1e-7 /d' "$scratch/variant/ss_hot_pfet_01v8/ngspice.log"
expect fail collect_missing_record sizing/characterise.sh collect "$scratch/variant" "$scratch/out.table"
variant && sed -i 's/^\(tri fs_cold nfet_01v8_lvt 1 0 0.15 0.80 \).*/\1 1.2.3/' "$scratch/variant/fs_cold_nfet_01v8_lvt/ngspice.log"
expect fail collect_garbled_record sizing/characterise.sh collect "$scratch/variant" "$scratch/out.table"
variant && sed -i '/^res tt .* 10 /p' "$scratch/variant/tt_nfet_01v8_lvt/ngspice.log"
expect fail collect_record_twice sizing/characterise.sh collect "$scratch/variant" "$scratch/out.table"
variant && echo "Error: no such device or model name m.x1" >>"$scratch/variant/sf_hot_nfet_01v8/ngspice.log"
expect fail collect_ngspice_error sizing/characterise.sh collect "$scratch/variant" "$scratch/out.table"
variant && echo 1 >"$scratch/variant/ff_cold_pfet_01v8_lvt/status"
expect fail collect_failed_run sizing/characterise.sh collect "$scratch/variant" "$scratch/out.table"
variant && rm "$scratch/variant/tt_pfet_01v8/ngspice.log"
expect fail collect_missing_log sizing/characterise.sh collect "$scratch/variant" "$scratch/out.table"
variant && rm -r "$scratch/variant/mismatch/pfet_01v8_lvt_100"
expect fail collect_missing_sample sizing/characterise.sh collect "$scratch/variant" "$scratch/out.table"
variant && echo "omit tri tt nfet_01v8_lvt 1 0 0.05 0.40" >>"$scratch/variant/tt_nfet_01v8_lvt/ngspice.log"
expect fail collect_omitted_triode sizing/characterise.sh collect "$scratch/variant" "$scratch/out.table"

[ $failures = 0 ] || { echo "test_characterise: $failures failed"; exit 1; }
echo "test_characterise: pass"
