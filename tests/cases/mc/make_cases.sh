#!/usr/bin/env bash
# Writes the inset-bridge mc test folders of this folder: ./make_cases.sh from tests/cases/mc
set -euo pipefail
cd "$(dirname "$0")"

# run CASE CORNER SAMPLE OFFSET FEEDTHROUGH: the run log of one sample, laid out as signoff sim leaves it
# in spec/mismatch, with the lines that ngspice prints around the figures. A figure given as "-" is left out.
run() {
    local folder=$1/mismatch/$2_sample_$3 offset=$4 feedthrough=$5
    mkdir -p "$folder"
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

rm -rf hand past garbled missing_line missing_sample repeated stray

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
