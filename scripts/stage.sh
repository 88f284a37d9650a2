#!/usr/bin/env bash
# ==============================================================================
# stage.sh  run one flow stage and print its CPU time
# ==============================================================================

set -u

if [[ $# -lt 2 ]]; then
    echo "usage: stage.sh NAME COMMAND [ARGS...]" >&2
    exit 2
fi
name=$1
shift

start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)

# the second line of 'times' holds the children's user and system time;
# it must run in this shell, not in a subshell, to see them
accounting=$(mktemp)
times > "$accounting"
read -r user system < <(tail -n 1 "$accounting" | sed 's/m/ /g; s/s//g' | awk '{print $1 * 60 + $2, $3 * 60 + $4}')
rm -f "$accounting"
printf 'stage %-12s cpu %8.1f s  wall %7.1f s  exit %d\n' "$name" "$(echo "$user + $system" | bc)" \
    "$(echo "$end - $start" | bc)" "$status"
exit "$status"
