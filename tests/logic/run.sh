#!/usr/bin/env bash
# Trim search self-test
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="${root}/build/tests/logic"
mkdir -p "${work}"

# Compile
echo "compiling trim_sar testbench"
iverilog -g2012 -Wall -o "${work}/trim_sar_tb.vvp" \
    "${root}/rtl/trim_sar.sv" "${root}/tests/logic/trim_sar_tb.sv"

# Run and keep a log
echo "running trim_sar testbench"
status=0
vvp -n "${work}/trim_sar_tb.vvp" | tee "${work}/trim_sar_tb.log" || status=$?

# Require the final verdict, so a run that stops early also fails
if [[ ${status} -ne 0 ]] || grep -q '^FAIL' "${work}/trim_sar_tb.log" \
    || ! grep -q '^ALL PASS' "${work}/trim_sar_tb.log"; then
    echo "trim_sar testbench FAILED"
    exit 1
fi
echo "trim_sar testbench passed"
