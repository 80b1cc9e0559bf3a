#!/bin/sh
set -e
if [ $# -lt 1 ]; then
    echo "usage: $0 OUTDIR [-Ploop_cosim.PARAMETER=VALUE ...]" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$1
shift

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s loop_cosim "$@" \
    -o "$out/loop_cosim.vvp" \
    "$root/benches/cosim/loop_cosim.v" \
    "$root/rtl/dsm.sv" "$root/rtl/dtc_code.sv" "$root/rtl/loop_core.sv"
