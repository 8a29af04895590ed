#!/usr/bin/env bash
# Trim search self-checking bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="${root}/build/tests/logic"
dies=1000
seed=1
rm -rf "${work}"
mkdir -p "${work}"
cd "${root}"

# Draw each corner's dies from the model and check the table
for corner in tt slow fast; do
    echo "drawing ${dies} dies at ${corner} from the model"
    if ! python3 -m model.dies --corner "${corner}" --dies "${dies}" --seed "${seed}" \
        --out "${work}/model_${corner}.txt"; then
        echo "logic: FAILED, the model gave no trip table at ${corner}"
        exit 1
    fi
    if ! python3 tests/logic/dies.py "${work}/model_${corner}.txt" "${work}/dies_${corner}.tab" "${dies}"; then
        echo "logic: FAILED, the trip table at ${corner} is not readable"
        exit 1
    fi
done

# Compile
echo "compiling trim_sar testbench"
iverilog -g2012 -Wall -o "${work}/trim_sar_tb.vvp" rtl/trim_sar.sv tests/logic/trim_sar_tb.sv

# Run and keep a log
echo "running trim_sar testbench"
status=0
vvp -n "${work}/trim_sar_tb.vvp" "+tables=${work}" | tee "${work}/trim_sar_tb.log" || status=$?

# Require the end of the run, so that a bench that stops early fails
if [[ ${status} -ne 0 ]] || ! grep -q '^logic bench complete$' "${work}/trim_sar_tb.log" \
    || ! grep -Eq '^failures = [0-9]+$' "${work}/trim_sar_tb.log"; then
    echo "logic: FAILED, the testbench stopped before its end"
    exit 1
fi
echo "trim_sar testbench finished"
