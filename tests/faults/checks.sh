#!/usr/bin/env bash
# Ring faults on sample_pair
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
python="$root/.venv/bin/python"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export OMP_NUM_THREADS=1

faults=(ring_removed ring_opened)
rows=()
broken=0
uncaught=0

# add a table row: fault, check, verdict, message
row() {
    rows+=("$1"$'\t'"$2"$'\t'"$3"$'\t'"$4")
    if [[ $3 == ERROR ]]; then
        broken=1
    fi
}

# mark the checks after a failed step as not run
skip() {
    local fault=$1 step=$2 check
    shift 2
    for check in "$@"; do
        row "$fault" "$check" ERROR "not run: the $step failed"
    done
}

# print drc, lvs and pex of a signoff report, a tab-separated line each
summarise() {
    "$python" - "$@" <<'EOF'
import json
import sys

path, status = sys.argv[1], sys.argv[2]
try:
    with open(path) as stream:
        checks = json.load(stream)["checks"]
    reason = "no result in report.json"
except (OSError, ValueError, KeyError) as error:
    checks, reason = {}, f"signoff exited with {status} and left no report ({error})"
for name in ("drc", "lvs", "pex"):
    result = checks.get(name)
    if result is None:
        print(f"{name}\tERROR\t{reason}")
        continue
    missed = [item for item in result["items"] if item["status"] != "pass"]
    message = f"{missed[0]['name']}: {missed[0]['text']}" if missed else ""
    if result["status"] == "n/a":
        message = "; ".join(result["notes"])
    verdict = {"pass": "PASS", "fail": "FAIL", "open": "FAIL"}.get(result["status"], "ERROR")
    print(f"{name}\t{verdict}\t{' '.join(message.split())}")
EOF
}

for fault in "${faults[@]}"; do
    copy="$root/build/faults/$fault"
    logs="$copy/build/logs"

    # copy the sources
    # Untracked files that git does not ignore go too, because tracked modules may import them
    # while they wait to be committed.
    echo "faults: $fault: copying the project to build/faults/$fault"
    rm -rf "$copy"
    mkdir -p "$copy"
    (cd "$root" && git ls-files -z --cached --others --exclude-standard) |
        while IFS= read -r -d '' file; do
            if [[ -e $root/$file || -L $root/$file ]]; then
                printf '%s\0' "$file"
            fi
        done |
        tar -C "$root" --null -T - -cf - | tar -C "$copy" -xf -
    mkdir -p "$logs"

    # plant the fault
    echo "faults: $fault: applying tests/faults/$fault.patch"
    if ! (cd "$copy" && patch -p1 --batch --forward -i "$root/tests/faults/$fault.patch") >"$logs/patch.log" 2>&1; then
        sed 's/^/    /' "$logs/patch.log"
        row "$fault" patch ERROR "patch -p1 failed, see build/faults/$fault/build/logs/patch.log"
        skip "$fault" patch ring drc lvs pex
        continue
    fi

    # build sample_pair from the copy's own sources
    echo "faults: $fault: building sample_pair"
    source_file=$(cd "$copy" && PYTHONPATH="$copy" "$python" -c 'import segdblin; print(segdblin.__file__)')
    if [[ $source_file != "$copy/"* ]]; then
        row "$fault" build ERROR "python imports segdblin from $source_file, not from the copy"
        skip "$fault" build ring drc lvs pex
        continue
    fi
    if ! (cd "$copy" && PYTHONPATH="$copy" "$python" -m segdblin.build --out build sample_pair) >"$logs/build.log" 2>&1; then
        sed 's/^/    /' "$logs/build.log"
        row "$fault" build ERROR "the build failed, see build/faults/$fault/build/logs/build.log"
        skip "$fault" build ring drc lvs pex
        continue
    fi

    # run the ring check
    echo "faults: $fault: ring check"
    status=0
    (cd "$copy" && PYTHONPATH="$copy" "$python" -m segdblin.ringcheck \
        build/gds/sample_pair.gds build/rings/sample_pair.rings) >"$logs/rings.log" 2>&1 || status=$?
    first=$(grep -m1 '^ring: FAIL ' "$logs/rings.log" | sed 's/^ring: FAIL //' || true)
    last=$(tail -n1 "$logs/rings.log")
    if [[ $status == 0 && $last == "ring check: PASS" ]]; then
        row "$fault" ring PASS ""
        uncaught=1
    elif [[ $status == 1 && $last == "ring check: FAIL" ]] && ! grep -q '^ring: FAIL the check stopped' "$logs/rings.log"; then
        row "$fault" ring FAIL "$first"
    else
        row "$fault" ring ERROR "exit $status: ${first:-$last}"
    fi

    # judge sample_pair alone with signoff
    # The run leaves out the lock check, so the copy needs nothing from outside the project.
    cat >"$copy/signoff/fault_pair.toml" <<'EOF'
# sample_pair alone, for the fault checks
include = "signoff/dblin_vga.limits.toml"

[library]
cells = ["sample_pair"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
lef = ["build/lef/{cell}.lef"]
EOF
    echo "faults: $fault: signoff drc, lvs and pex"
    status=0
    (cd "$copy" && signoff run signoff/fault_pair.toml --only drc,lvs,pex) 2>&1 |
        tee "$logs/signoff.log" | sed 's/^/    /' || status=$?
    report="$copy/build/signoff/fault_pair/report.json"
    if ! results=$(summarise "$report" "$status"); then
        results=$(printf '%s\tERROR\tthe report could not be read\n' drc lvs pex)
    fi
    while IFS=$'\t' read -r check verdict message; do
        row "$fault" "$check" "$verdict" "$message"
    done <<<"$results"
done

# print the table
echo
printf '%-13s %-6s %-6s %s\n' fault check result "first failing item"
for line in "${rows[@]}"; do
    IFS=$'\t' read -r fault check verdict message <<<"$line"
    printf '%-13s %-6s %-6s %s\n' "$fault" "$check" "$verdict" "$message"
done
echo

if ((broken)); then
    echo "faults: FAIL, a check could not run (ERROR above)"
    exit 1
fi
if ((uncaught)); then
    echo "faults: FAIL, the ring check passed a patched copy"
    exit 1
fi
echo "faults: every check ran, and the ring check caught both faults"
