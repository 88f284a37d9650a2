#!/usr/bin/env bash
# ==============================================================================
# planted_spec_key.sh  deliberate test bug, spec_errors.sh must fail
# ==============================================================================

# This script plants a deliberate test bug. A scratch copy of one spec case
# expects the wrong key, and spec_errors.sh must report that case as FAIL.
# The real cases are only read.

set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
spec_errors=$root/tests/cli/spec_errors.sh
original=$root/tests/cases/spec/bad_columns_zero.toml
name=$(basename "$original")
expectation='# expect: macro.columns 0'
scratch=$(mktemp -d "${TMPDIR:-/tmp}/planted-spec.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

check() {
    local what=$1
    shift
    if "$@"; then
        echo "PASS $what"
        passed=$((passed + 1))
    else
        echo "FAIL $what"
        failed=$((failed + 1))
    fi
}

# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------

# plant FOLDER SED_SCRIPT writes one altered copy and requires that it differs
plant() {
    local folder=$scratch/$1
    mkdir -p "$folder"
    sed "$2" "$original" > "$folder/$name"
    [[ $1 == control ]] || ! cmp -s "$original" "$folder/$name"
}

# spec_errors.sh exits 1 when a check fails and 2 when it cannot run
outcome() {
    local folder=$scratch/$1 wanted=$2 verdict=$3
    "$spec_errors" "$folder" > "$folder.log" 2>&1
    local status=$?
    sed 's/^/    /' "$folder.log" | grep " $name"
    [[ $status -eq $wanted ]] && grep -q "^$verdict $name" "$folder.log"
}

fingerprint=$(cksum < "$original")
check "case states '$expectation'" grep -qx -- "$expectation" "$original"

# ----------------------------------------------------------------------------
# Control and planted bugs
# ----------------------------------------------------------------------------

check "control copy" plant control ''
check "control copy passes" outcome control 0 PASS

check "plant another real key" plant wrong_key "s/^$expectation\$/# expect: macro.rows 0/"
check "wrong key fails the test" outcome wrong_key 1 FAIL

check "plant another value" plant wrong_value "s/^$expectation\$/# expect: macro.columns 1/"
check "wrong value fails the test" outcome wrong_value 1 FAIL

check "plant no expectation" plant no_expectation "/^$expectation\$/d"
check "missing expectation fails the test" outcome no_expectation 1 FAIL

check "real case unchanged" test "$(cksum < "$original")" = "$fingerprint"

echo "planted_spec_key: $passed passed, $failed failed"
[[ $failed -eq 0 ]]
