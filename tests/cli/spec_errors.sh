#!/usr/bin/env bash
# ==============================================================================
# spec_errors.sh  crest build refuses bad specs and kits
# ==============================================================================

set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
crest=${CREST:-$root/target/release/crest}
case_dir=${1:-$root/tests/cases/spec}
scratch=$(mktemp -d "${TMPDIR:-/tmp}/spec-errors.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------

outside='[^A-Za-z0-9_.]'

literal() {
    sed 's/[][\.*^$+?(){}|]/\\&/g' <<< "$1"
}

# A key must stand whole, so macro.rows does not match macro.rows_max and a
# value of 0 does not match 0.5.
key_pattern() {
    local key=$1 value=${2:-}
    local pattern="(^|$outside)$(literal "$key")"
    if [[ -n $value ]]; then
        pattern+="[ =]*\"?$(literal "$value")\"?"
    fi
    echo "$pattern($outside|\\.([^0-9]|\$)|\$)"
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

pass() {
    echo "PASS $1"
    passed=$((passed + 1))
}

fail() {
    echo "FAIL $1"
    sed 's/^/    /' "$scratch/err"
    failed=$((failed + 1))
}

refuses() {
    ! "$@" > "$scratch/out" 2> "$scratch/err"
}

names() {
    grep -q -E -- "$1" "$scratch/err"
}

# check WHAT TEXT COMMAND...
check() {
    local what=$1 text=$2
    shift 2
    if ! refuses "$@"; then
        fail "$what: exit 0"
    elif ! names "$(literal "$text")"; then
        fail "$what: message lacks '$text'"
    else
        pass "$what"
    fi
}

# Each case states what its message must name in one line, for example
# "# expect: macro.columns 0" (key, then the value where one applies).
check_case() {
    local spec=$1 name expectations key value extra
    name=$(basename "$spec")
    : > "$scratch/err"
    mapfile -t expectations < <(sed -n 's/^#[[:space:]]*expect:[[:space:]]*//p' "$spec")

    if [[ ${#expectations[@]} -ne 1 ]]; then
        fail "$name: ${#expectations[@]} '# expect: KEY [VALUE]' lines, exactly one is needed"
        return
    fi
    read -r key value extra <<< "${expectations[0]}"
    if [[ ! $key =~ ^[A-Za-z_][A-Za-z0-9_.-]*$ || -n $extra ]]; then
        fail "$name: garbled expectation '${expectations[0]}'"
        return
    fi

    local what="$name ($key${value:+ $value})"
    if ! refuses "$crest" build --spec "$spec" --out "$scratch/build"; then
        fail "$what: exit 0"
    elif ! names "$(literal "$spec")"; then
        fail "$what: message does not name the file"
    elif ! names "$(key_pattern "$key" "$value")"; then
        fail "$what: message does not name $key${value:+ with the value $value}"
    else
        pass "$what"
    fi
}

[[ -x $crest ]] || { echo "spec_errors: $crest not built" >&2; exit 2; }

# ----------------------------------------------------------------------------
# Bad cases
# ----------------------------------------------------------------------------

cases=("$case_dir"/bad_*.toml)
[[ -e ${cases[0]} ]] || { echo "spec_errors: no bad cases in $case_dir" >&2; exit 2; }
for spec in "${cases[@]}"; do
    check_case "$spec"
done

# ----------------------------------------------------------------------------
# Files, kit and arguments
# ----------------------------------------------------------------------------

check "missing spec" "$scratch/no-such-spec.toml" \
    "$crest" build --spec "$scratch/no-such-spec.toml" --out "$scratch/build"
check "PDK_ROOT without the kit" "$scratch/nokit" \
    env PDK_ROOT="$scratch/nokit" "$crest" build --out "$scratch/build"
check "unknown argument" "unknown argument '--speck'" \
    "$crest" build --speck spec/hitcnt.toml

# a track the cell cannot reach
sed 's/B = 0.96/B = 1.44/' "$root/spec/hitcnt.toml" > "$scratch/wrong_track.toml"
check "pin off its drawn track" "pin B does not cover its track" \
    "$crest" build --spec "$scratch/wrong_track.toml" --out "$scratch/build"

# a cell the generator does not know
cp "$root/spec/hitcnt.toml" "$scratch/unknown_cell.toml"
printf '\n[cell.crt_nosuch_x1]\nsites = 4\npins  = { A = 0.48 }\n' >> "$scratch/unknown_cell.toml"
check "cell with no generator" "$scratch/unknown_cell.toml: [cell.crt_nosuch_x1]" \
    "$crest" build --spec "$scratch/unknown_cell.toml" --out "$scratch/build"

echo "spec_errors: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
