#!/usr/bin/env bash
# ==============================================================================
# planted_swap.sh  the hand check must fail on planted faults
# ==============================================================================

set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
python=${PYTHON:-python3}
check=$root/tests/datasheet/hand_check.py
cell=crt_ce2_x1
figures=$root/build/datasheets/$cell.figures
netlist=$root/build/extracted/$cell.spice
scratch=$root/build/runs/datasheet/planted

for file in "$figures" "$netlist"; do
    if [[ ! -f $file ]]; then
        echo "planted: $file: no such file" >&2
        exit 2
    fi
done
rm -rf "$scratch"
mkdir -p "$scratch"

passed=0
failed=0

# The command must exit with the given status and print the given text.
expect() {
    local name=$1 status=$2 text=$3 log=$scratch/$1.log
    shift 3
    "$@" > "$log" 2>&1
    local got=$?
    if [[ $got -eq $status ]] && grep -qF -- "$text" "$log"; then
        echo "PASS $name (exit $got, '$text')"
        passed=$((passed + 1))
    else
        echo "FAIL $name (exit $got, wanted $status and '$text')"
        sed 's/^/    /' "$log" | tail -n 8
        failed=$((failed + 1))
    fi
}

# ----------------------------------------------------------------------------
# Planted copies
# ----------------------------------------------------------------------------

swapped=$scratch/swapped.figures
"$python" - "$figures" "$swapped" << 'EOF'
import sys

source, destination = sys.argv[1], sys.argv[2]
rise, fall = "typ.A_Y.rise_delay_ns", "typ.A_Y.fall_delay_ns"
lines = open(source).read().splitlines()
values = {}
for line in lines:
    name, _, value = line.partition("=")
    values[name.strip()] = value.strip()
if rise not in values or fall not in values or values[rise] == values[fall]:
    sys.exit(f"plant: {source} has no distinct {rise} and {fall}")
out = [
    "# DELIBERATE TEST BUG: a copy of " + source.split("/")[-1] + " with its rise and fall delay swapped,",
    "# made by tests/datasheet/planted_swap.sh so that the hand check can be seen to fail.",
]
for line in lines:
    name = line.partition("=")[0].strip()
    if name in (rise, fall):
        line = line.replace(values[name], values[fall if name == rise else rise])
    out.append(line)
open(destination, "w").write("\n".join(out) + "\n")
EOF
[[ $? -eq 0 ]] || exit 2

garbled=$scratch/garbled.figures
sed 's/^\(typ\.A_Y\.fall_energy_pj *\)= .*/\1= plenty/' "$figures" > "$garbled"

# the output is held low through a resistor, so no measure can find its edge
stuck=$scratch/stuck.spice
printf '* DELIBERATE TEST BUG: crt_ce2_x1 with Y held low, for planted_swap.sh\n.subckt crt_ce2_x1 A B Y VDD VSS\nr1 Y VSS 1k\nr2 A VSS 1meg\nr3 B VSS 1meg\n.ends crt_ce2_x1\n' > "$stuck"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

expect swapped-delays 1 "MISS  rise_delay" \
    "$python" "$check" "$cell" --figures "$swapped" --run "$scratch/swapped"
expect missing-figures 2 "no such file" \
    "$python" "$check" "$cell" --figures "$scratch/none.figures" --run "$scratch/none"
expect garbled-figures 2 "is not a number" \
    "$python" "$check" "$cell" --figures "$garbled" --run "$scratch/garbled"
expect missing-netlist 2 "no such file" \
    "$python" "$check" "$cell" --netlist "$scratch/none.spice" --run "$scratch/none"
expect failed-measure 2 "measure" \
    "$python" "$check" "$cell" --netlist "$stuck" --run "$scratch/stuck"

echo "planted: $passed of $((passed + failed)) planted faults caught"
[[ $failed -eq 0 ]]
