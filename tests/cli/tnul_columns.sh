#!/bin/sh
# ==============================================================================
# tnul_columns.sh  the committed column table against its generator
# ==============================================================================

set -eu
cd "$(dirname "$0")/../.."

generated=$(mktemp)
committed=$(mktemp)
trap 'rm -f "$generated" "$committed"' EXIT

python3 scripts/tnul_columns.py > "$generated"
sed -n '/^const COLUMNS/,/^];/p' crates/cells/src/tnul.rs | sed '1d;$d' > "$committed"
[ -s "$committed" ] || { echo "tnul_columns: no COLUMNS table in crates/cells/src/tnul.rs" >&2; exit 1; }
if ! diff -u "$committed" "$generated"; then
    echo "tnul_columns: crates/cells/src/tnul.rs differs from scripts/tnul_columns.py" >&2
    exit 1
fi
echo "tnul_columns: the column table matches its rows file"

# a rows file without its PMOS row, and one naming a device the schematic lacks
garbled=$(mktemp)
trap 'rm -f "$generated" "$committed" "$garbled"' EXIT
grep -v '^P:' cells/crt_tnul_x1/crt_tnul_x1.rows > "$garbled"
if python3 scripts/tnul_columns.py "$garbled" > /dev/null 2>&1; then
    echo "tnul_columns: a rows file without its PMOS rows was accepted" >&2
    exit 1
fi
sed 's/MN18/MN99/' cells/crt_tnul_x1/crt_tnul_x1.rows > "$garbled"
if python3 scripts/tnul_columns.py "$garbled" > /dev/null 2>&1; then
    echo "tnul_columns: a device missing from the schematic was accepted" >&2
    exit 1
fi
echo "tnul_columns: garbled rows files are refused"
