#!/usr/bin/env bash
# Gunlek tests
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

# Check the project's copy of the locked limits
echo "== lock"
signoff lock

# Run the measurement tests
echo "== measurements"
python3 tests/test_measure.py -v

# Run the deck and ngspice runner tests
echo "== spice runner"
python3 tests/test_spice.py -v

# Run the model tests
echo "== model"
python3 tests/test_model.py -v

# Run the gate netlist converter tests
echo "== gate netlist"
python3 tests/test_gates_spice.py -v

# Run the idd bench's supply split and sweep reader tests
echo "== idd split"
python3 tests/test_idd.py -v

# Run the flow script's report tests
echo "== flow reports"
python3 tests/test_flow.py -v

# Run the plot tests
echo "== plots"
python3 tests/test_plots.py -v

# Run the layout rule tests
echo "== layout rules"
: "${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}"
"$PYTHON_EXE" tests/test_rules.py -v

# Run the reader of the model's dies
echo "== model dies reader"
python3 tests/test_dies.py -v

# Run the trim search's self-checking bench, which must find no failure
echo "== trim search logic"
mkdir -p build/tests
bash tests/logic/run.sh | tee build/tests/logic.log
grep -qx 'failures = 0' build/tests/logic.log || { echo "trim search logic FAILED"; exit 1; }
grep -qx 'unknown_outputs = 0' build/tests/logic.log || { echo "trim search logic FAILED"; exit 1; }

echo "all tests passed"
