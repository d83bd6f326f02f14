#!/usr/bin/env bash
# Characterise the kit's MOSFETs and poly resistor at the multiplier's corners into sizing/mos.table
#
# usage: sizing/characterise.sh             run every deck, then collect
#        sizing/characterise.sh collect ROOT TABLE   collect finished runs under ROOT into TABLE
#        sizing/characterise.sh header PROCESS TEMP RES CAP SECTION SEED   print one model header
set -euo pipefail
cd "$(dirname "$0")/.."

limits=signoff/mbts_multiplier.limits.toml
deck=sizing/characterise.sp
devices="nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_hvt"
lengths="0.35 0.5 1 2 4"
densities="1e-8 3e-8 1e-7 3e-7 1e-6 3e-6 1e-5 3e-5 1e-4"
seeds=100
jobs=3

fail() {
    echo "characterise: $*" >&2
    exit 1
}

bodies() {
    if [ "$1" = nfet_01v8_lvt ]; then echo "-0.1 0 0.3 0.6"; else echo "0 0.3 0.6"; fi
}

polarity() {
    case $1 in
        nfet*) echo 1 ;;
        pfet*) echo -1 ;;
        *) fail "unknown device $1" ;;
    esac
}

# name process temp res cap, one corner a line, from the specification
corners() {
    [ -f "$limits" ] || fail "missing $limits"
    awk '
        function flush() {
            if (!inside) return
            if (name == "" || process == "" || temp == "" || vdd == "") { bad = 1; return }
            if (vdd + 0 != 1.8) { bad = 1; return }
            print name, process, temp, res, cap
        }
        function value(line) { sub(/^[^=]*=[ \t]*/, "", line); sub(/[ \t]*#.*$/, "", line); gsub(/"/, "", line); return line }
        /^\[\[corner\]\]/ { flush(); inside = 1; name = process = temp = vdd = ""; res = cap = "typ"; next }
        /^\[/ { flush(); inside = 0; next }
        inside && $1 == "name" { name = value($0) }
        inside && $1 == "process" { process = value($0) }
        inside && $1 == "temp" { temp = value($0) }
        inside && $1 == "vdd" { vdd = value($0) }
        inside && $1 == "res" { res = value($0) }
        inside && $1 == "cap" { cap = value($0) }
        END { flush(); if (bad) exit 1 }
    ' "$limits" || fail "a corner of $limits lacks name, process, temp or a 1.8 V vdd"
}

# The model lines of the kit's section, with whole paths and the passive corner swapped in, as the sign-off tool writes them.
header() {
    local process=$1 temp=$2 res=$3 cap=$4 section=$5 seed=$6
    local models=$PDK_ROOT/sky130A/libs.tech/combined
    local lines
    lines=$(awk -v section="$section" '
        $1 == ".lib" && $2 == section { inside = 1; next }
        inside && $1 == ".endl" { inside = 0; found = 1; exit }
        inside && $1 == ".lib" { nested = 1 }
        inside && /^\./ { print }
        END { if (!found || nested) exit 1 }
    ' "$models/sky130.lib.spice") || fail "section $section of $models/sky130.lib.spice is missing or calls another section"
    lines=$(sed "s#^\.include #.include $models/#" <<<"$lines")
    if [ "$res" != typ ]; then
        grep -q res_nom <<<"$lines" || fail "section $section names no passive corner to replace"
        lines=$(sed -e "s/res_nom/res_$res/; s/cap_nom/cap_$cap/; s/res_typical__cap_typical/res_${res}__cap_${cap}/" <<<"$lines")
    fi
    echo "* run at $process, 1.8 V, $temp C"
    echo "$lines"
    echo ".option seed=$seed"
    echo ".temp $temp"
}

# folder device corner sat tri res mm seed
prepare() {
    local folder=$1 device=$2 corner=$3 sat=$4 tri=$5 res=$6 mm=$7 seed=$8
    mkdir -p "$folder"
    printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" >"$folder/.spiceinit"
    sed -e "s/@DEVICE@/$device/g; s/@CORNER@/$corner/; s/@POLARITY@/$(polarity "$device")/" \
        -e "s/@BODIES@/$(bodies "$device")/; s/@SAT@/$sat/; s/@TRI@/$tri/; s/@RES@/$res/; s/@MM@/$mm/; s/@SEED@/$seed/" \
        "$deck" >"$folder/characterise.sp"
    if grep -q "@[A-Z]*@" "$folder/characterise.sp"; then fail "placeholder left in $folder/characterise.sp"; fi
}

run_all() {
    local root=build/characterise
    : "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
    rm -rf "$root"
    mkdir -p "$root"

    # main runs
    local name process temp res cap device folder tri_res seed
    while read -r name process temp res cap; do
        for device in $devices; do
            folder=$root/${name}_$device
            tri_res=0
            [ "$device" = nfet_01v8_lvt ] && tri_res=1
            prepare "$folder" "$device" "$name" 1 $tri_res $tri_res 0 1
            header "$process" "$temp" "$res" "$cap" "$process" 1 >"$folder/header.spice"
            echo "$folder" >>"$root/runs"
        done
    done < <(corners)

    # mismatch samples at tt, one process a seed
    for device in $devices; do
        for seed in $(seq 1 $seeds); do
            folder=$root/mismatch/${device}_$seed
            prepare "$folder" "$device" tt 0 0 0 1 "$seed"
            header tt 27 typ typ tt_mm "$seed" >"$folder/header.spice"
            echo "$folder" >>"$root/runs"
        done
    done

    local start=$SECONDS
    # every run writes its own status, so one failure does not hide the others
    xargs -P $jobs -I{} sh -c 'cd "{}" && OMP_NUM_THREADS=1 ngspice -b characterise.sp >ngspice.log 2>&1; echo $? >status' <"$root/runs"
    echo "characterise: $(wc -l <"$root/runs") runs in $((SECONDS - start)) s"

    collect "$root" sizing/mos.table
}

# Every run must exit cleanly, print no error, and give exactly the records of its plan.
collect() {
    local root=$1 table=$2
    local name process temp res cap device folder seed vsb length density
    local records expected body notes
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
    records=$work/records
    expected=$work/expected
    body=$work/table
    notes=$work/notes
    : >"$notes"

    check_run() {
        local folder=$1
        [ -f "$folder/ngspice.log" ] || fail "no log in $folder"
        [ "$(cat "$folder/status" 2>/dev/null)" = 0 ] || fail "ngspice failed in $folder"
        if grep -E -n '^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid|Undefined parameter|Unable to open|[Ff]ailed!?\s*$|no such (variable|vector)' \
            "$folder/ngspice.log" >&2; then
            fail "ngspice reported an error in $folder/ngspice.log"
        fi
        grep -E '^(sat|tri|res|omit|mmsample) ' "$folder/ngspice.log" || true
    }

    local corner_list
    corner_list=$(corners)
    [ -n "$corner_list" ] || fail "no corners in $limits"

    while read -r name process temp res cap; do
        for device in $devices; do
            check_run "$root/${name}_$device" >>"$records"
            for length in $lengths; do
                for vsb in $(bodies "$device"); do
                    for density in $densities; do
                        echo "sat $name $device $length $vsb $density"
                    done
                done
            done >>"$expected"
        done
        for vsb in -0.1 0 0.15; do
            for vds in 0.05 0.15 0.29; do
                for vgs in 0.40 0.44 0.48 0.52 0.56 0.60 0.64 0.68 0.72 0.76 0.80 0.84 0.88 0.92 0.96 1.00 1.04 1.08 1.12 1.16 1.20; do
                    echo "tri $name nfet_01v8_lvt 1 $vsb $vds $vgs"
                done
            done
        done >>"$expected"
        for length in 5 10 20; do
            echo "res $name sky130_fd_pr__res_high_po_0p35 0.35 $length"
        done >>"$expected"
    done <<<"$corner_list"

    for device in $devices; do
        for seed in $(seq 1 $seeds); do
            check_run "$root/mismatch/${device}_$seed" >>"$records"
            echo "mmsample $device $seed"
        done >>"$expected"
    done

    # fields, numbers and coverage; an omitted density stands in for its sat record
    awk '
        function number(text) { return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
        function bad(message) { if (++failed <= 20) print "characterise: " message > "/dev/stderr" }
        FNR == NR { want[$0] = 1; order[++wanted] = $0; next }
        {
            omitted = ($1 == "omit")
            if (omitted) $0 = substr($0, 6)
            kind = $1
            first = (kind == "mmsample") ? 3 : 4
            if (omitted && kind != "sat") { bad("only sat records can be omitted: " $0); next }
            if (kind == "sat") { fields = 11; keys = 6 }
            else if (kind == "tri") { fields = 8; keys = 7 }
            else if (kind == "res") { fields = 6; keys = 5 }
            else if (kind == "mmsample") { fields = 6; keys = 3 }
            else { bad("unknown record: " $0); next }
            if (omitted) fields = keys
            if (NF != fields) { bad("wrong field count: " $0); next }
            for (i = first; i <= NF; i++) if (!number($i)) { bad("not a number: " $0); next }
            key = kind
            for (i = 2; i <= keys; i++) key = key " " $i
            if (!(key in want)) { bad("record outside the plan: " $0); next }
            if (key in seen) { bad("record given twice: " $0); next }
            seen[key] = $0
        }
        END {
            for (i = 1; i <= wanted; i++) if (!(order[i] in seen)) bad("missing record: " order[i])
            if (failed > 20) print "characterise: " failed - 20 " more faults" > "/dev/stderr"
            if (failed) exit 1
        }
    ' "$expected" "$records" || fail "records do not match the plan"

    {
        echo "# generated by make characterise (sizing/characterise.sh from sizing/characterise.sp); do not edit"
        echo "# sat CORNER DEVICE L_UM VSB_V ID_PER_SQ_A VGS_V GM_PER_ID GDS_PER_ID CGG_F_PER_UM2 VDSAT_V | tri CORNER nfet_01v8_lvt L_UM VSB_V VDS_V VGS_V ID_PER_SQ_A | res CORNER MODEL W_UM L_UM OHMS | mm DEVICE W_UM L_UM SIGMA_DVT_MV SIGMA_DBETA_PCT"
        grep '^sat ' "$records"
        grep '^tri ' "$records"
        grep '^res ' "$records"
        for device in $devices; do
            awk -v device="$device" -v notes="$notes" '
                $1 == "mmsample" && $2 == device { n++; vt[n] = $4; beta[n] = $5; vgs[n] = $6 }
                function mean(x,    i, sum) { sum = 0; for (i = 1; i <= n; i++) sum += x[i]; return sum / n }
                function covariance(x, y,    i, sum, mx, my) { mx = mean(x); my = mean(y); sum = 0; for (i = 1; i <= n; i++) sum += (x[i] - mx) * (y[i] - my); return sum / (n - 1) }
                END {
                    if (n < 2) exit 1
                    sigma_vt = sqrt(covariance(vt, vt)); sigma_beta = sqrt(covariance(beta, beta)); sigma_vgs = sqrt(covariance(vgs, vgs))
                    if (sigma_vt == 0) exit 1
                    printf "mm %s 4 1 %.4g %.4g\n", device, 1000 * sigma_vt, 100 * sigma_beta
                    printf "# mm %s: %d seeds, VGS difference at 1e-6 A per square %.4g mV, correlation of dVT and dbeta %.3f\n", device, n, 1000 * sigma_vgs, covariance(vt, beta) / (sigma_vt * sigma_beta) >>notes
                }
            ' "$records" || fail "no usable mismatch samples of $device"
        done
        cat "$notes"
        awk '$1 == "omit" { print "# no sat record, VGS above 1.8 V:", $3, $4, $5, $6, $7 }' "$records"
    } >"$body"
    mv "$body" "$table"
    echo "characterise: $(wc -l <"$table") lines, $(wc -c <"$table") bytes in $table"
}

case ${1:-run} in
    run) run_all ;;
    collect) [ $# -eq 3 ] || fail "usage: $0 collect ROOT TABLE"; collect "$2" "$3" ;;
    header) [ $# -eq 7 ] || fail "usage: $0 header PROCESS TEMP RES CAP SECTION SEED"; : "${PDK_ROOT:?PDK_ROOT must name the kit folder}"; shift; header "$@" ;;
    *) fail "usage: $0 [run | collect ROOT TABLE | header PROCESS TEMP RES CAP SECTION SEED]" ;;
esac
