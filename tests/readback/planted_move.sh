#!/usr/bin/env bash
# ==============================================================================
# planted_move.sh  read-back must catch a planted 5 nm move
# ==============================================================================

set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
target=${CARGO_TARGET_DIR:-$root/target}
gds21_reader=${READBACK_GDS21:-$target/release/crest dump}
read -r -a gds21_command <<< "$gds21_reader"

readback=$root/scripts/readback.sh
python=$("$readback" --python) || exit 2
klayout_dump=$root/scripts/gds_dump.py
original=${1:-${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds}
garbled=$root/tests/cases/readback/garbled.gds

passed=0
failed=0

check() {
    local name=$1
    shift
    if "$@"; then
        echo "PASS $name"
        passed=$((passed + 1))
    else
        echo "FAIL $name"
        failed=$((failed + 1))
    fi
}

# ----------------------------------------------------------------------------
# Scratch area
# ----------------------------------------------------------------------------

mkdir -p "$root/build"
scratch=$(mktemp -d "$root/build/readback-planted.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
copy=$scratch/moved.gds
missing=$scratch/missing.gds

# ----------------------------------------------------------------------------
# Planted copy
# ----------------------------------------------------------------------------

# The first shape of the first non-empty cell, taken in name and layer order,
# is moved 5 nm along x and the library is written again by KLayout.
plant() {
    "$python" - "$original" "$copy" << 'EOF'
import sys
import klayout.db as db

source, destination = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)

step = 5.0 / (layout.dbu * 1000.0)
if abs(step - round(step)) > 1e-9:
    sys.exit(f"plant: 5 nm is not a whole number of database units ({layout.dbu} um)")
step = int(round(step))

layers = sorted(layout.layer_indexes(),
                key=lambda index: (layout.get_info(index).layer, layout.get_info(index).datatype))


def first_shape():
    for cell in sorted(layout.each_cell(), key=lambda c: c.name):
        for index in layers:
            for shape in cell.shapes(index).each():
                return cell, index, shape
    sys.exit("plant: no shape to move")


cell, index, shape = first_shape()
before = str(shape)
shape.transform(db.Trans(db.Vector(step, 0)))
print(f"plant: {cell.name} {layout.get_info(index)} {before} -> {shape}")
layout.write(destination)
EOF
}

one_line_each_way() {
    local left=$1 right=$2
    local removed added
    removed=$(diff "$left" "$right" | grep -c '^<')
    added=$(diff "$left" "$right" | grep -c '^>')
    echo "    $removed line(s) only in $(basename "$left"), $added only in $(basename "$right")"
    [[ $removed -eq 1 && $added -eq 1 ]]
}

if [[ ! -f $original ]]; then
    echo "FAIL source GDS $original not found"
    echo "planted_move: 0 passed, 1 failed"
    exit 1
fi

check "plant one moved shape" plant

# ----------------------------------------------------------------------------
# Planted difference
# ----------------------------------------------------------------------------

gds21_original=$scratch/original.gds21
klayout_original=$scratch/original.klayout
klayout_copy=$scratch/moved.klayout

dump_gds21() {
    "${gds21_command[@]}" "$1" > "$2"
}

dump_klayout() {
    "$python" "$klayout_dump" "$1" > "$2"
}

check "gds21 reads the original" dump_gds21 "$original" "$gds21_original"
check "klayout reads the original" dump_klayout "$original" "$klayout_original"
check "klayout reads the copy" dump_klayout "$copy" "$klayout_copy"

check "control: both readers agree on the original" cmp -s "$gds21_original" "$klayout_original"
check "copy differs from original in exactly one shape" \
    one_line_each_way "$klayout_original" "$klayout_copy"
check "gds21 original against klayout copy differs in exactly one shape" \
    one_line_each_way "$gds21_original" "$klayout_copy"

pair_log=$scratch/pair.log
"$readback" --pair "$original" "$copy" > "$pair_log" 2>&1
pair_status=$?
sed 's/^/    /' "$pair_log"
check "readback --pair reports the move" \
    test "$pair_status" -ne 0 -a -n "$(grep ' DIFFERS$' "$pair_log")"

# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

rejects() {
    local file=$1
    shift
    local log=$scratch/reject.log
    if "$@" "$file" > "$log" 2>&1; then
        return 1
    fi
    grep -q "$(basename "$file")" "$log"
}

check "garbled case file present" test -f "$garbled"
for file in "$missing" "$garbled"; do
    label=$(basename "$file")
    check "gds21 rejects $label" rejects "$file" "${gds21_command[@]}"
    check "klayout rejects $label" rejects "$file" "$python" "$klayout_dump"
    check "readback rejects $label" rejects "$file" "$readback"
done

echo "planted_move: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
