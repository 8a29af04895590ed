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

# Run the model tests
echo "== model"
python3 tests/test_model.py -v

# Run the plot tests
echo "== plots"
python3 tests/test_plots.py -v

# Run the layout rule tests
echo "== layout rules"
: "${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}"
"$PYTHON_EXE" tests/test_rules.py -v

# Run the trim search's Icarus tests
echo "== trim search logic"
bash tests/logic/run.sh

echo "all tests passed"
