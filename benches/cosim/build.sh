#!/bin/sh
# usage: build.sh OUTDIR [NINT FRACTION GAIN]
set -e
if [ $# -lt 1 ]; then
    echo "usage: $0 OUTDIR [NINT FRACTION GAIN]" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$1
nint=${2:-14}
fraction=${3:-26214}
gain=${4:-43520}

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s loop_cosim \
    -Ploop_cosim.NINT="$nint" -Ploop_cosim.FRACTION="$fraction" -Ploop_cosim.GAIN="$gain" \
    -o "$out/loop_cosim.vvp" \
    "$root/benches/cosim/loop_cosim.v" \
    "$root/rtl/dsm.sv" "$root/rtl/dtc_code.sv" "$root/rtl/loop_core.sv"
