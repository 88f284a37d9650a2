#!/usr/bin/env bash
# ==============================================================================
# readback_python.sh  read-back finds its Python with and without PYTHON_EXE
# ==============================================================================

set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
crest=${CREST:-$root/target/release/crest}
readback=$root/scripts/readback.sh
scratch=$(mktemp -d "${TMPDIR:-/tmp}/readback-python.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

pass() {
    echo "PASS $1"
    passed=$((passed + 1))
}

fail() {
    echo "FAIL $1"
    sed 's/^/    /' "$scratch/log"
    failed=$((failed + 1))
}

[[ -x $crest ]] || { echo "readback_python: $crest not built" >&2; exit 2; }

# ----------------------------------------------------------------------------
# Stand-in interpreters
# ----------------------------------------------------------------------------

# The Python with klayout that the caller's own setting resolves to
klayout_python=$("$readback" --python) || exit 2

# python3 that runs the real interpreter and leaves a mark, so a case can
# show that the name was looked up on PATH
with_klayout=$scratch/with_klayout
mkdir -p "$with_klayout"
cat > "$with_klayout/python3" << EOF
#!/bin/sh
touch "$scratch/used"
exec "$klayout_python" "\$@"
EOF
chmod +x "$with_klayout/python3"

without_klayout=$scratch/without_klayout
mkdir -p "$without_klayout"
printf '#!/bin/sh\nexit 1\n' > "$without_klayout/python3"
chmod +x "$without_klayout/python3"

# nothing but what readback.sh needs before it looks for Python
no_python=$scratch/no_python
mkdir -p "$no_python"
ln -s "$(type -P dirname)" "$no_python/dirname"

# ----------------------------------------------------------------------------
# Layout to read back
# ----------------------------------------------------------------------------

if ! "$crest" build --out "$scratch/build" > "$scratch/log" 2>&1; then
    fail "crest build for the read-back"
    echo "readback_python: $passed passed, $failed failed"
    exit 1
fi
gds=$scratch/build/gds

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# agrees WHAT ENV... runs the read-back, which must pass through the stand-in
agrees() {
    local what=$1
    shift
    rm -f "$scratch/used"
    if ! env "$@" "$BASH" "$readback" "$gds" > "$scratch/log" 2>&1; then
        fail "$what: read-back failed"
    elif ! grep -q 'files agree$' "$scratch/log"; then
        fail "$what: no summary line"
    elif [[ ! -f $scratch/used ]]; then
        fail "$what: python3 on PATH was not used"
    else
        pass "$what"
    fi
}

# refuses WHAT TEXT ENV... runs the read-back, which must stop with TEXT
refuses() {
    local what=$1 text=$2
    shift 2
    env "$@" "$BASH" "$readback" "$gds" > "$scratch/log" 2>&1
    local status=$?
    if [[ $status -eq 0 ]]; then
        fail "$what: exit 0"
    elif grep -q 'files agree$' "$scratch/log"; then
        fail "$what: read-back ran"
    elif ! grep -q -F -- "$text" "$scratch/log"; then
        fail "$what: message lacks '$text'"
    else
        pass "$what"
    fi
}

agrees "PYTHON_EXE unset, python3 on PATH" \
    -u PYTHON_EXE PATH="$with_klayout:$PATH"
agrees "PYTHON_EXE set to a bare name" \
    PYTHON_EXE=python3 PATH="$with_klayout:$PATH"

refuses "PYTHON_EXE unset, python3 without klayout" \
    "$without_klayout/python3 has no klayout module (python3 on PATH, PYTHON_EXE is not set)" \
    -u PYTHON_EXE PATH="$without_klayout:$PATH"
refuses "PYTHON_EXE unset, no python3 on PATH" \
    "no Python found (python3 on PATH, PYTHON_EXE is not set)" \
    -u PYTHON_EXE PATH="$no_python"
refuses "PYTHON_EXE set to a missing file" \
    "no Python found (PYTHON_EXE=$scratch/absent/python3)" \
    PYTHON_EXE="$scratch/absent/python3"

echo "readback_python: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
