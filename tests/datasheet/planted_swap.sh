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
latch=crt_tnul_x1
latch_figures=$root/build/datasheets/$latch.figures
scratch=$root/build/runs/datasheet/planted

for file in "$figures" "$netlist" "$latch_figures" "$root/build/extracted/$latch.spice"; do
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

# plant SOURCE DESTINATION WHAT EDIT...: a copy of a figures file with each edit
# applied, where an edit is "swap A B", "scale NAME FACTOR", "add NAME DELTA",
# "set NAME TEXT" or "drop NAME".
plant() {
    "$python" - "$@" << 'EOF'
import sys

source, destination, what, edits = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
lines = open(source).read().splitlines()
values = {}
for line in lines:
    name, _, value = line.partition("=")
    values[name.strip()] = value.strip()
changed = dict(values)
dropped = set()
for edit in edits:
    verb, name, *rest = edit.split()
    if name not in values or (verb == "swap" and rest[0] not in values):
        sys.exit(f"plant: {source} has no {edit.split(' ', 1)[1]}")
    if verb == "swap":
        if values[name] == values[rest[0]]:
            sys.exit(f"plant: {name} and {rest[0]} are equal, so a swap would not show")
        changed[name], changed[rest[0]] = values[rest[0]], values[name]
    elif verb == "scale":
        changed[name] = f"{float(values[name]) * float(rest[0]):.6g}"
    elif verb == "add":
        changed[name] = f"{float(values[name]) + float(rest[0]):.6g}"
    elif verb == "set":
        changed[name] = rest[0]
    elif verb == "drop":
        dropped.add(name)
    else:
        sys.exit(f"plant: unknown edit {edit}")
out = [
    "# DELIBERATE TEST BUG: a copy of " + source.split("/")[-1] + " with " + what + ",",
    "# made by tests/datasheet/planted_swap.sh so that the hand check can be seen to fail.",
]
for line in lines:
    name, equals, value = line.partition("=")
    key = name.strip()
    if key in dropped:
        continue
    if equals and not line.startswith("#") and changed[key] != values[key]:
        line = f"{name}= {changed[key]}"
    out.append(line)
open(destination, "w").write("\n".join(out) + "\n")
EOF
}

swapped=$scratch/swapped.figures
plant "$figures" "$swapped" "its rise and fall delay swapped" \
    "swap typ.A_Y.rise_delay_ns typ.A_Y.fall_delay_ns" || exit 2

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

# ----------------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------------

edges=()
for quantity in delay_ns transition_ns energy_pj; do
    edges+=("swap typ.GATE1_Q.rise_$quantity typ.GATE1_Q.fall_$quantity")
done
plant "$latch_figures" "$scratch/latch-edge.figures" "the rise and fall figures of GATE1 to Q swapped" "${edges[@]}" || exit 2

gates=()
for quantity in rise_delay_ns fall_delay_ns rise_transition_ns fall_transition_ns rise_energy_pj fall_energy_pj; do
    gates+=("swap typ.GATE1_Q.$quantity typ.GATE2_Q.$quantity")
done
plant "$latch_figures" "$scratch/latch-gates.figures" "the figures of GATE1 and GATE2 to Q swapped" "${gates[@]}" || exit 2

plant "$latch_figures" "$scratch/latch-energy.figures" "a doubled GATE2 to Q fall energy" \
    "scale typ.GATE2_Q.fall_energy_pj 2" || exit 2
plant "$latch_figures" "$scratch/latch-hold.figures" "a hold difference 1 ps off" \
    "add typ.D_GATE2_hold.fall_difference_ns 0.001" || exit 2
plant "$latch_figures" "$scratch/latch-count.figures" "one transistor too few" \
    "add transistors_count -1" || exit 2
plant "$latch_figures" "$scratch/latch-garbled.figures" "a setup figure that is not a number" \
    "set typ.D_GATE1_setup.rise_kit_ns soon" || exit 2
plant "$latch_figures" "$scratch/latch-missing.figures" "a setup figure left out" \
    "drop typ.D_GATE2_setup.fall_ns" || exit 2

expect latch-swapped-edge 1 "MISS  rise_delay" \
    "$python" "$check" "$latch" --arc GATE1_Q --figures "$scratch/latch-edge.figures" --run "$scratch/latch-edge"
expect latch-swapped-gates 1 "MISS  fall_delay" \
    "$python" "$check" "$latch" --arc GATE1_Q --figures "$scratch/latch-gates.figures" --run "$scratch/latch-gates"
expect latch-doubled-energy 1 "MISS  fall_energy" \
    "$python" "$check" "$latch" --arc GATE2_Q --figures "$scratch/latch-energy.figures" --run "$scratch/latch-energy"
expect latch-hold-difference 1 "MISS  D_GATE2_hold fall" \
    "$python" "$check" "$latch" --arc D_Q --figures "$scratch/latch-hold.figures" --run "$scratch/latch-hold"
expect latch-transistor-count 1 "MISS  transistors" \
    "$python" "$check" "$latch" --arc D_Q --figures "$scratch/latch-count.figures" --run "$scratch/latch-count"
expect latch-garbled-figures 2 "is not a number" \
    "$python" "$check" "$latch" --figures "$scratch/latch-garbled.figures" --run "$scratch/latch-garbled"
expect latch-missing-figure 2 "no typ.D_GATE2_setup.fall_ns" \
    "$python" "$check" "$latch" --figures "$scratch/latch-missing.figures" --run "$scratch/latch-missing"
expect latch-missing-schematic 2 "no such file" \
    "$python" "$check" "$latch" --schematic "$scratch/none.spice" --run "$scratch/none"
expect latch-unknown-arc 2 "has no arc GATE3_Q" \
    "$python" "$check" "$latch" --arc GATE3_Q --run "$scratch/none"

# ----------------------------------------------------------------------------
# The check's own tests
# ----------------------------------------------------------------------------

expect unit-tests 0 "OK" \
    env PYTHONDONTWRITEBYTECODE=1 PYTHONPATH="$root/tests/datasheet" "$python" -m unittest hand_check

echo "planted: $passed of $((passed + failed)) planted faults caught"
[[ $failed -eq 0 ]]
