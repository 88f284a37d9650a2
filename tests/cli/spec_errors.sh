#!/usr/bin/env bash
# ==============================================================================
# spec_errors.sh  crest build refuses bad specs and kits
# ==============================================================================

set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
crest=${CREST:-$root/target/release/crest}
scratch=$(mktemp -d "${TMPDIR:-/tmp}/spec-errors.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

check() {
    local what=$1 expect=$2
    shift 2
    if "$@" > "$scratch/out" 2> "$scratch/err"; then
        echo "FAIL $what: exit 0"
        failed=$((failed + 1))
    elif ! grep -q -- "$expect" "$scratch/err"; then
        echo "FAIL $what: message lacks '$expect':"
        sed 's/^/    /' "$scratch/err"
        failed=$((failed + 1))
    else
        echo "PASS $what"
        passed=$((passed + 1))
    fi
}

[[ -x $crest ]] || { echo "spec_errors: $crest not built" >&2; exit 2; }

# every bad case, through the command as a user runs it
cases=("$root"/tests/cases/spec/bad_*.toml)
[[ -e ${cases[0]} ]] || { echo "spec_errors: no bad cases found" >&2; exit 2; }
for spec in "${cases[@]}"; do
    check "$(basename "$spec")" "$(basename "$spec")" "$crest" build --spec "$spec" --out "$scratch/build"
done

check "missing spec" "no-such-spec.toml" "$crest" build --spec "$scratch/no-such-spec.toml" --out "$scratch/build"
check "PDK_ROOT without the kit" "$scratch/nokit" env PDK_ROOT="$scratch/nokit" "$crest" build --out "$scratch/build"
check "unknown argument" "unknown argument" "$crest" build --speck spec/hitcnt.toml

# a track the cell cannot reach
sed 's/B = 0.96/B = 1.44/' "$root/spec/hitcnt.toml" > "$scratch/wrong_track.toml"
check "pin off its drawn track" "does not cover its track" "$crest" build --spec "$scratch/wrong_track.toml" --out "$scratch/build"

# a cell the generator does not know
cp "$root/spec/hitcnt.toml" "$scratch/unknown_cell.toml"
printf '\n[cell.crt_nosuch_x1]\nsites = 4\npins  = { A = 0.48 }\n' >> "$scratch/unknown_cell.toml"
check "cell with no generator" "crt_nosuch_x1" "$crest" build --spec "$scratch/unknown_cell.toml" --out "$scratch/build"

echo "spec_errors: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
