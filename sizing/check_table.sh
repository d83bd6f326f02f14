#!/usr/bin/env bash
# Checks the table against a direct op of a 10/1 device of each type at 25 uA, tt 27 C
#
# usage: sizing/check_table.sh [TABLE]
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
table=${1:-$here/sizing/mos.table}
table=$(cd "$(dirname "$table")" 2>/dev/null && pwd)/$(basename "$table")
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"

# limits: VGS in volts, the rest relative
vgs_limit=0.004
gm_limit=0.02
gds_limit=0.3
cgg_limit=0.02
vdsat_limit=0.02

fail() {
    echo "check_table: $*" >&2
    exit 1
}

[ -f "$table" ] || fail "missing table $table"
root=$here/build/check_table
rm -rf "$root"
status=0

for device in nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_hvt; do
    case $device in
        nfet*) polarity=1 ;;
        pfet*) polarity=-1 ;;
    esac

    # table values at 2.5 uA per square, quadratic in log density through the 1e-6, 3e-6 and 1e-5 records
    expected=$(awk -v device="$device" '
        function number(text) { return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
        $1 == "sat" && $2 == "tt" && $3 == device && $4 == "1" && $5 == "0" && ($6 == "1e-6" || $6 == "3e-6" || $6 == "1e-5") {
            if (NF != 11) { print "wrong field count: " $0 > "/dev/stderr"; exit 1 }
            for (i = 4; i <= 11; i++) if (!number($i)) { print "not a number: " $0 > "/dev/stderr"; exit 1 }
            side = ($6 == "1e-6") ? 1 : ($6 == "3e-6") ? 2 : 3
            if (side in row) { print "record given twice: " $0 > "/dev/stderr"; exit 1 }
            for (i = 7; i <= 11; i++) row[side] = row[side] " " $i
        }
        END {
            if (!(1 in row) || !(2 in row) || !(3 in row)) { print "no tt L = 1 VSB = 0 records at 1e-6, 3e-6 and 1e-5 for " device > "/dev/stderr"; exit 1 }
            split(row[1], first); split(row[2], second); split(row[3], third)
            x = log(2.5e-6); x1 = log(1e-6); x2 = log(3e-6); x3 = log(1e-5)
            w1 = (x - x2) * (x - x3) / ((x1 - x2) * (x1 - x3))
            w2 = (x - x1) * (x - x3) / ((x2 - x1) * (x2 - x3))
            w3 = (x - x1) * (x - x2) / ((x3 - x1) * (x3 - x2))
            for (i = 1; i <= 5; i++) printf "%.8g ", w1 * first[i] + w2 * second[i] + w3 * third[i]
            print ""
        }
    ' "$table") || fail "cannot read the $device records of $table"

    folder=$root/$device
    mkdir -p "$folder"
    printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" >"$folder/.spiceinit"
    "$here/sizing/characterise.sh" header tt 27 typ typ tt 1 >"$folder/header.spice"

    # the gate is servoed so that the drain carries 25 uA at |VDS| = 0.5 V
    cat >"$folder/op.sp" <<EOF
* direct op of a 10/1 $device at 25 uA
.include header.spice
Vdrain drain 0 {0.5 * $polarity}
Vsense drain d 0
Hsense sense 0 Vsense {1e6 * $polarity}
Vtarget target 0 25
Egate gate 0 target sense {1e4 * $polarity}
X1 d gate 0 0 sky130_fd_pr__$device w=10 l=1
.control
op
let id = abs(i(vsense))
let vgs = abs(v(gate))
let gm_id = @m.x1.msky130_fd_pr__$device[gm] / id
let gds_id = @m.x1.msky130_fd_pr__$device[gds] / id
let cgg_area = @m.x1.msky130_fd_pr__$device[cgg] / 10
let vdsat = abs(@m.x1.msky130_fd_pr__$device[vdsat])
echo "direct \$&id \$&vgs \$&gm_id \$&gds_id \$&cgg_area \$&vdsat"
.endc
.end
EOF
    (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b op.sp >ngspice.log 2>&1) || fail "ngspice failed in $folder"
    if grep -E '^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|no such (variable|vector)' "$folder/ngspice.log" >&2; then
        fail "ngspice reported an error in $folder/ngspice.log"
    fi
    direct=$(grep '^direct ' "$folder/ngspice.log") || fail "no direct op result in $folder/ngspice.log"

    awk -v device="$device" -v expected="$expected" -v direct="$direct" \
        -v limits="$vgs_limit $gm_limit $gds_limit $cgg_limit $vdsat_limit" '
        function away(a, b) { return a > b ? a - b : b - a }
        BEGIN {
            split(expected, table); split(direct, op); split(limits, limit)
            if (away(op[2], 2.5e-5) > 2.5e-9) { print "check_table: " device " servo missed 25 uA: " op[2]; exit 1 }
            split("vgs gm/id gds/id cgg vdsat", names)
            failed = 0
            for (i = 1; i <= 5; i++) {
                deviation = (i == 1) ? away(table[i], op[i + 2]) : away(table[i], op[i + 2]) / op[i + 2]
                verdict = deviation <= limit[i] ? "ok" : "MISMATCH"
                if (deviation > limit[i]) failed = 1
                printf "%s %s table %.6g direct %.6g off %.3g (limit %g) %s\n", device, names[i], table[i], op[i + 2], deviation, limit[i], verdict
            }
            exit failed
        }
    ' || status=1
done

[ $status = 0 ] || fail "the table disagrees with the direct op"
echo "check_table: pass"
