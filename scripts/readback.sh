#!/usr/bin/env bash
# ==============================================================================
# readback.sh  compare gds21 and KLayout dumps of GDS files
# ==============================================================================

set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
target=${CARGO_TARGET_DIR:-$root/target}
gds21_reader=${READBACK_GDS21:-$target/release/crest dump}
context_lines=6

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

# PYTHON_EXE may be a path or a bare name looked up on PATH. When it is unset,
# python3 on PATH is taken, and only if it imports klayout.db.
find_python() {
    local name=${PYTHON_EXE:-python3} tried found=
    if [[ -n ${PYTHON_EXE:-} ]]; then
        tried="PYTHON_EXE=$PYTHON_EXE"
    else
        tried="python3 on PATH, PYTHON_EXE is not set"
    fi

    if [[ $name == */* ]]; then
        [[ -f $name && -x $name ]] && found=$name
    else
        found=$(type -P "$name")
    fi
    if [[ -z $found ]]; then
        echo "readback: no Python found ($tried)" >&2
        return 2
    fi
    if ! "$found" -c "import klayout.db" 2> /dev/null; then
        echo "readback: $found has no klayout module ($tried)." \
            "Set PYTHON_EXE to a Python that imports klayout.db." >&2
        return 2
    fi
    echo "$found"
}

python=$(find_python) || exit 2
if [[ ${1:-} == --python ]]; then
    echo "$python"
    exit 0
fi

read -r -a gds21_command <<< "$gds21_reader"
klayout_command=("$python" "$root/scripts/gds_dump.py")

if [[ ! -x ${gds21_command[0]} ]] && ! command -v "${gds21_command[0]}" > /dev/null; then
    echo "readback: gds21 reader ${gds21_command[0]} not found (cargo build --release -p crest)" >&2
    exit 2
fi

scratch=$(mktemp -d "${TMPDIR:-/tmp}/readback.XXXXXX")
trap 'rm -rf "$scratch"' EXIT

# ----------------------------------------------------------------------------
# One comparison
# ----------------------------------------------------------------------------

# A reader must exit 0 and print a dump that starts with the units line.
run_reader() {
    local side=$1 file=$2 out=$3
    shift 3
    if ! "$@" "$file" > "$out" 2> "$out.err"; then
        echo "readback $file FAILED ($side reader)"
        sed 's/^/    /' "$out.err" | head -n "$context_lines"
        return 1
    fi
    if ! head -n 1 "$out" | grep -q '^dbu_nm '; then
        echo "readback $file FAILED ($side reader printed no dump)"
        return 1
    fi
}

compare() {
    local label=$1 gds21_file=$2 klayout_file=$3
    local index=$4 file
    local left=$scratch/$index.gds21 right=$scratch/$index.klayout

    for file in "$gds21_file" "$klayout_file"; do
        if [[ ! -f $file ]]; then
            echo "readback $file FAILED (no such file)"
            return 1
        fi
    done

    run_reader gds21 "$gds21_file" "$left" "${gds21_command[@]}" || return 1
    run_reader klayout "$klayout_file" "$right" "${klayout_command[@]}" || return 1

    if cmp -s "$left" "$right"; then
        echo "readback $label ok"
        return 0
    fi
    echo "readback $label DIFFERS"
    diff "$left" "$right" | grep '^[<>]' | head -n "$context_lines" \
        | sed -e 's/^</    gds21  /' -e 's/^>/    klayout/'
    grep -v '^Warning: In file' "$right.err" | head -n "$context_lines" | sed 's/^/    /'
    return 1
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

usage() {
    echo "usage: readback.sh DIR_OR_FILE..." >&2
    echo "       readback.sh --pair GDS21_FILE KLAYOUT_FILE" >&2
    echo "       readback.sh --python" >&2
    exit 2
}

# The pair form reads its first file with gds21 and its second with KLayout,
# so a test can plant a difference between them.
if [[ ${1:-} == --pair ]]; then
    [[ $# -eq 3 ]] || usage
    compare "$2" "$2" "$3" 0
    exit $?
fi

[[ $# -gt 0 ]] || usage

files=()
for argument in "$@"; do
    if [[ -d $argument ]]; then
        while IFS= read -r -d '' file; do
            files+=("$file")
        done < <(find "$argument" -type f -name '*.gds' -print0 | sort -z)
    else
        files+=("$argument")
    fi
done

if [[ ${#files[@]} -eq 0 ]]; then
    echo "readback: no .gds file found in $*" >&2
    exit 1
fi

failures=0
index=0
for file in "${files[@]}"; do
    index=$((index + 1))
    compare "$file" "$file" "$file" "$index" || failures=$((failures + 1))
done

echo "readback: $((${#files[@]} - failures)) of ${#files[@]} files agree"
[[ $failures -eq 0 ]]
