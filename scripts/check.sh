#!/usr/bin/env bash
# GUNSAR checks: own tests, then the whole sign-off of every configuration
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0

# Check the tools that the machine image provides
echo "== tools"
for tool in tclsh iverilog ngspice signoff; do
    if command -v "$tool" > /dev/null 2>&1; then
        echo "found $tool"
    else
        echo "missing tool: $tool"
        failed=$((failed + 1))
    fi
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "missing kit: PDK_ROOT/sky130A"; failed=$((failed + 1)); }

# Run each measurement test file
for test_file in tests/test_*.tcl; do
    echo "== $test_file"
    output=$(tclsh "$test_file" 2>&1)
    status=$?
    echo "$output"
    summary=$(echo "$output" | grep "Total" | tail -n 1)
    if [ $status -ne 0 ] || [ -z "$summary" ]; then
        echo "$test_file did not run"
        failed=$((failed + 1))
    else
        test_passed=$(echo "$summary" | sed -n 's/.*Passed[[:space:]]*\([0-9]*\).*/\1/p')
        test_failed=$(echo "$summary" | sed -n 's/.*Failed[[:space:]]*\([0-9]*\).*/\1/p')
        passed=$((passed + ${test_passed:-0}))
        failed=$((failed + ${test_failed:-1}))
    fi
done

# Run the whole sign-off of each configuration
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    echo "== signoff run $config"
    signoff run "$config" 2>&1 | tee "build/$(basename "$config" .toml).signoff.log"
    status=${PIPESTATUS[0]}
    verdict=$(tail -n 1 "build/$(basename "$config" .toml).signoff.log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*)
            [ $status -eq 0 ] && passed=$((passed + 1)) || failed=$((failed + 1)) ;;
        *)
            failed=$((failed + 1)) ;;
    esac
done

# Print what is still open
echo "== signoff/pending"
cat signoff/pending

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
