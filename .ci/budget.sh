#!/usr/bin/env bash
# CI run time on two processors
set -euo pipefail

usage="usage: .ci/budget.sh SHARED_DIR [CPUS] [COMMIT]   (CPUS as for taskset, default 0,1)"
shared=${1:?$usage}
cpus=${2:-0,1}
top=$(git -C "$(dirname "$0")/.." rev-parse --show-toplevel)
commit=$(git -C "$top" rev-parse "${3:-HEAD}")
[ -d "$shared/lock" ] || { echo "budget: $shared has no lock folder"; exit 1; }

# clone beside a copy of shared, as CI lays it out
work=$(mktemp -d /tmp/utfold_budget.XXXXXX)
git clone -q "$top" "$work/main"
git -C "$work/main" checkout -q "$commit"
cp -r "$shared" "$work/shared"
chmod -R a-w "$work/shared"
home=$(mktemp -d /tmp/utfold_home.XXXXXX)
log="$work/ci.log"
echo "budget: commit $commit in $work, processors $cpus, log $log"

# run CI as CI does, in the machine's environment with an empty HOME
start=$(date +%s)
status=0
env HOME="$home" CI=true TMPDIR=/tmp taskset -c "$cpus" bash "$work/main/.ci/run" < /dev/null \
    > "$log" 2>&1 || status=$?
echo "budget: .ci/run ended with status $status after $(( $(date +%s) - start )) s"

# print the part times that the run reports
grep -E "^ci: (nproc|make test took)|^characterise: [0-9.]+ s on|^signoff run: |flow took|passed|failed|SIGNOFF" "$log" \
    | grep -v "^\s*$" | tail -n 30
exit $status
