#!/usr/bin/env bash
# Writes the inset-bridge mc test folders of this folder: ./make_cases.sh from tests/cases/mc
set -euo pipefail
cd "$(dirname "$0")"

# run CASE CORNER SAMPLE OFFSET FEEDTHROUGH [SEED]: the deck's header and the run log of one sample, laid
# out as signoff sim leaves them in spec/mismatch, with the lines that ngspice prints around the figures.
# The seed is the sample's number unless given. A figure or seed given as "-" is left out.
run() {
    local folder=$1/mismatch/$2_sample_$3 offset=$4 feedthrough=$5 seed=${6:-$3}
    mkdir -p "$folder"
    {
        echo "* run at $2, 1.8 V, 27 C"
        echo ".param MC_MM_SWITCH=1"
        echo ".param MC_PR_SWITCH=0"
        [ "$seed" = - ] || echo ".option seed=$seed "
        echo ".temp 27"
        echo ".param vdd=1.8"
        echo ".include cells.spice"
    } > "$folder/run.sp"
    {
        echo "Note: Compatibility modes selected: hs a"
        echo
        echo "Circuit: * run at $2"
        echo
        echo "No. of Data Rows : 13"
        echo "offset_v             =  4.248775e-03"
        [ "$offset" = - ] || echo "offset_pct = $offset"
        [ "$feedthrough" = - ] || echo "feedthrough_pct = $feedthrough"
        echo "full_scale_mv = 2.7559835302e+02"
        echo "Note: Simulation executed from .control section "
    } > "$folder/run.log"
}

# taken CASE [ROW CORNER]: the values.csv that signoff sim leaves beside spec/mismatch, with mean - 3 sigma
# and mean + 3 sigma of each row at each corner of the case's logs. A row and corner given are left out, as
# signoff leaves out a row whose runs failed.
taken() {
    local case=$1 skip_row=${2:-} skip_corner=${3:-}
    echo "row,where,value,unit,netlist" > "$case/values.csv"
    for corner in $(ls "$case/mismatch" | sed 's/_sample_[0-9]*$//' | sort -u); do
        for row in offset feedthrough; do
            [ "$row" = "$skip_row" ] && [ "$corner" = "$skip_corner" ] && continue
            cat "$case"/mismatch/"${corner}"_sample_*/run.log | awk -v row="$row" -v corner="$corner" '
                $1 == row "_pct" { n++; sum += $3; squares += $3 * $3 }
                END {
                    mean = sum / n; sigma = sqrt((squares - n * mean * mean) / (n - 1))
                    printf "%s,\"%s, 3sigma of %d samples\",%.12g,%% of full scale,schematic\n", row, corner, n, mean - 3 * sigma
                    printf "%s,\"%s, 3sigma of %d samples\",%.12g,%% of full scale,schematic\n", row, corner, n, mean + 3 * sigma
                }'
        done
    done >> "$case/values.csv"
}

rm -rf hand past garbled missing_line missing_sample repeated stray outside no_seed same_seed bad_seed voided no_values bad_values

# by hand: offset mean 0.875 and sigma 2.2867371223, feedthrough mean 2.5 and sigma 1.2909944487;
# the greatest offset is the first sample at tt and the last at ss_hot, the least the other way round
run hand tt 1 3.5 2.0
run hand tt 2 -2.0 4.0
run hand tt 3 1.5 3.0
run hand tt 4 0.5 1.0
run hand ss_hot 1 -2.0 1.0
run hand ss_hot 2 1.5 3.0
run hand ss_hot 3 0.5 4.0
run hand ss_hot 4 3.5 2.0

# sigma 2 around means 0.01 past or inside each limit: the offset's mean - 3 sigma at -10.01 (tt)
# and -9.99 (ff_hot), its mean + 3 sigma at 10.01 (ss_hot); the feedthrough's mean + 3 sigma at 5.01 (tt)
# and 4.99 (ss_hot, ff_hot, each sigma 1)
run past tt 1 -6.01 1.01
run past tt 2 -2.01 3.01
run past tt 3 -4.01 2.01
run past ss_hot 1 2.01 0.99
run past ss_hot 2 6.01 2.99
run past ss_hot 3 4.01 1.99
run past ff_hot 1 -5.99 0.99
run past ff_hot 2 -1.99 2.99
run past ff_hot 3 -3.99 1.99

# single samples 0.01 past and inside each limit: two offsets and one feedthrough outside, 5 itself inside
run outside tt 1 -10.01 5.01
run outside tt 2 9.99 4.99
run outside tt 3 10.01 0.5
run outside tt 4 -9.99 5.0

# refused
run garbled tt 1 1.0 1.0
run garbled tt 2 4.0x 1.0
run garbled tt 3 2.0 1.0
run missing_line tt 1 1.0 1.0
run missing_line tt 2 2.0 1.0
run missing_line tt 3 3.0 -
run missing_sample tt 1 1.0 1.0
run missing_sample tt 3 3.0 1.0
run repeated tt 1 1.0 1.0
run repeated tt 2 2.0 1.0
run repeated tt 3 3.0 1.0
echo "offset_pct = 3.0" >> repeated/mismatch/tt_sample_3/run.log
run stray tt 1 1.0 1.0
run stray tt 2 2.0 1.0
run stray tt 3 3.0 1.0
mkdir -p stray/mismatch/tt
cp stray/mismatch/tt_sample_1/run.log stray/mismatch/tt/run.log
run no_seed tt 1 1.0 1.0
run no_seed tt 2 2.0 1.0 -
run no_seed tt 3 3.0 1.0
run same_seed tt 1 1.0 1.0
run same_seed tt 2 2.0 1.0 1
run same_seed tt 3 3.0 1.0
run bad_seed tt 1 1.0 1.0
run bad_seed tt 2 2.0 1.0 x2
run bad_seed tt 3 3.0 1.0

# the logs hold every figure, but signoff took no feedthrough at tt
run voided tt 1 1.0 1.0
run voided tt 2 2.0 2.0
run voided tt 3 3.0 1.0
run no_values tt 1 1.0 1.0
run no_values tt 2 2.0 2.0
run no_values tt 3 3.0 1.0
run bad_values tt 1 1.0 1.0
run bad_values tt 2 2.0 2.0
run bad_values tt 3 3.0 1.0

for case in hand past outside garbled missing_line repeated no_seed same_seed bad_seed bad_values; do
    taken "$case"
done
taken voided feedthrough tt
echo 'offset,"tt, 3sigma of 3 samples",x,% of full scale,schematic' >> bad_values/values.csv
