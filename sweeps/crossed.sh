#!/usr/bin/env bash
# One run of each block's shortest bench at every crossed corner of sweeps/crossed.toml.
# Benches run side by side, corners one after another, since a bench's corners share a folder.
set -u
cd "$(dirname "$0")/.."
out=build/crossed
mkdir -p "$out"
corners="ss_1v62_85C ss_1v62_0C_rclow ff_1v62_85C ff_1v98_0C_rchigh"
benches="${BENCHES:-delay_line column wordline control out_latch latch_offset retention power_up idle drift core3_sense}"
jobs=${JOBS:-2}

run_bench() {
    local bench=$1 config=sweeps/crossed.toml
    [ "$bench" = core3_sense ] && config=sweeps/core3_crossed.toml
    for corner in $corners; do
        echo "== $bench $corner"
        signoff sim "$config" "$bench" --corner "$corner" > "$out/$bench.$corner.txt" 2>&1
        echo "exit $?"
        cat "$out/$bench.$corner.txt"
    done > "$out/$bench.log"
}

for bench in $benches; do
    while [ "$(jobs -r | wc -l)" -ge "$jobs" ]; do sleep 5; done
    run_bench "$bench" &
done
wait
cat "$out"/*.log
