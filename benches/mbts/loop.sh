#!/bin/bash
# Loop gain of the multiplier's three folded followers and its output common-mode loop by Tian's
# method, one signoff corner a run
#
# Usage: benches/mbts/loop.sh [POINT ...], with the points out of idle pp np nn pn (default all)
set -euo pipefail

bin=${INSET_BRIDGE:-target/release/inset-bridge}
dir=$(realpath "$SIGNOFF_DIR")
header=$(realpath "$SIGNOFF_HEADER")
probed=$dir/probed.spice

# Vx and Vy of each point; every loop runs at every point
declare -A input=([idle]="0 0" [pp]="0.3 0.3" [np]="-0.3 0.3" [nn]="-0.3 -0.3" [pn]="0.3 -0.3")
if (($#)); then
    points=("$@")
else
    points=(idle pp np nn pn)
fi
for point in "${points[@]}"; do
    if [[ -z ${input[$point]:-} ]]; then
        echo "error: unknown point '$point', expected idle, pp, np, nn or pn" >&2
        exit 2
    fi
done

# One probe a follower loop, at the gate of the shunt driver MSF. CF carries D to GP beside MSF, so
# its gate is moved to the probe as well, or the loop would not be broken above a few tens of MHz.
"$bin" loop-break "$SIGNOFF_NETLIST" "$dir/probed_a.spice" --top mbts_multiplier \
    --path XCSFA --pin XMSF_0:gate --pin XMSF_1:gate --pin XCF_0:gate --pin XCF_1:gate --probe csfa >&2
"$bin" loop-break "$dir/probed_a.spice" "$dir/probed_ab.spice" --top mbts_multiplier \
    --path XCSFB/XCORE --pin XMSF_0:gate --pin XCF_0:gate --probe csfb >&2
"$bin" loop-break "$dir/probed_ab.spice" "$dir/probed_abc.spice" --top mbts_multiplier \
    --path XCSFC/XCORE --pin XMSF_0:gate --pin XCF_0:gate --probe csfc >&2

# The common-mode loop passes through the gate of the sink MCS alone, in the top cell. Every unit
# of MCS is moved to the probe, or the units left on VCG would close the loop inside the break.
sink_pins=()
while read -r unit; do
    sink_pins+=(--pin "$unit:gate")
done < <(grep -oiE '^XMCS_[0-9]+' "$dir/probed_abc.spice")
if ((${#sink_pins[@]} == 0)); then
    echo "error: no unit of the sink MCS in $SIGNOFF_NETLIST" >&2
    exit 1
fi
"$bin" loop-break "$dir/probed_abc.spice" "$probed" --top mbts_multiplier \
    --path . "${sink_pins[@]}" --probe cm >&2

# The common-mode loop's dominant pole lies at a few kHz, so its sweep starts at 10 Hz, where its
# phase is still near zero and the gain at DC shows
loops=(csfa csfb csfc cm)
declare -A instance=([csfa]=xdut.xcsfa [csfb]=xdut.xcsfb.xcore [csfc]=xdut.xcsfc.xcore [cm]=xdut)
declare -A net=([csfa]=d [csfb]=d [csfc]=d [cm]=vcg)
declare -A lowest=([csfa]=1e3 [csfb]=1e3 [csfc]=1e3 [cm]=10)

# Two ac runs a loop: the 0 V source at ac 1, then the current source at ac 1. Every plot is
# destroyed after it is written, so an ac run that fails leaves nothing for wrdata to write.
tian_runs() {
    local loop=$1 point=$2
    local voltage=v.${instance[$loop]}.vloop_$loop
    local current=i.${instance[$loop]}.iloop_$loop
    local vectors="v(${instance[$loop]}.${net[$loop]}) i($voltage)"
    cat <<EOF
alter @$voltage[acmag] = 1
ac dec 40 ${lowest[$loop]} 1e11
wrdata ${loop}_${point}_v.dat $vectors
destroy all
alter @$voltage[acmag] = 0
alter @$current[acmag] = 1
ac dec 40 ${lowest[$loop]} 1e11
wrdata ${loop}_${point}_i.dat $vectors
destroy all
alter @$current[acmag] = 0
EOF
}

# supply, bias and output load as in benches/mbts/dc.sp
deck() {
    local point=$1
    local vx vy
    read -r vx vy <<<"${input[$point]}"
    cat <<EOF
* MBTS multiplier: loop gains at Vx = $vx V, Vy = $vy V
.include $header
.include $probed
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* differential inputs around mid-rail
Vx xdiff 0 $vx
Vy ydiff 0 $vy
Exp xp cm xdiff 0 0.5
Exn xn cm xdiff 0 -0.5
Eyp yp cm ydiff 0 0.5
Eyn yn cm ydiff 0 -0.5

Ibias 0 ibias 20u
Cp outp 0 100f
Cn outn 0 100f
Xdut vdd 0 xp xn yp yn outp outn ibias mbts_multiplier

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 10
EOF
    for loop in "${loops[@]}"; do
        tian_runs "$loop" "$point"
    done
    printf '.endc\n.end\n'
}

# ngspice often exits 0 after a failed analysis, so its log is searched as well
cd "$dir"
failed=0
for point in "${points[@]}"; do
    rm -f ./*_"${point}"_[vi].dat
    deck "$point" >"loop_$point.sp"
    if ! OMP_NUM_THREADS=1 ngspice -b "loop_$point.sp" >"loop_$point.log" 2>&1; then
        echo "error: ngspice failed on loop_$point.sp, see $dir/loop_$point.log" >&2
        failed=1
    elif grep -qiE 'error|abort' "loop_$point.log"; then
        grep -iE 'error|abort' "loop_$point.log" | sed "s|^|$dir/loop_$point.log: |" >&2
        failed=1
    fi
done
cd - >/dev/null
if ((failed)); then
    exit 1
fi

for loop in "${loops[@]}"; do
    "$bin" loop-margin "$dir" "$loop" "${points[@]}" || failed=1
done
exit $failed
