#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  Compile and run every ts_testmode test in Icarus
# ------------------------------------------------------------------------------

set -euo pipefail

# With --figures the exit status says only whether every test compiled and
# finished, because signoff takes a non-zero exit for a bench that could not
# run and would then ignore the failures figure.
figures_only=0
[[ "${1:-}" == "--figures" ]] && figures_only=1

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${BUILD_DIR:-${SIGNOFF_DIR:-$root/build}/rtl}
sources=("$root/rtl/ts_testmode.sv" "$root/rtl/ts_clkgate.sv" "$root/model/yuctsense.sv")

mkdir -p "$build"
passed=0
failed=0
broken=0
unknown=""

for bench in "$here"/tb_*.sv; do
    name=$(basename "$bench" .sv)
    log="$build/$name.log"

    if ! iverilog -g2012 -I "$here" -o "$build/$name.vvp" "$bench" "${sources[@]}" > "$log" 2>&1; then
        cat "$log"
        echo "FAIL $name: does not compile"
        failed=$((failed + 1))
        broken=$((broken + 1))
        continue
    fi
    vvp -n "$build/$name.vvp" >> "$log" 2>&1 || true

    grep -E '^(PASS|FAIL|note) ' "$log" | sed "s/^\(PASS\|FAIL\|note\) /\1 $name./" || true
    passed=$((passed + $(grep -c '^PASS ' "$log" || true)))
    failed=$((failed + $(grep -c '^FAIL ' "$log" || true)))

    # A test that stops early has failed, whatever it printed before.
    if ! grep -q '^DONE$' "$log"; then
        tail -n 20 "$log"
        echo "FAIL $name: did not finish"
        failed=$((failed + 1))
        broken=$((broken + 1))
    fi

    value=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
    [[ -n "$value" ]] && unknown=$value
done

# An unknown-output count that was never printed counts tdo as unknown.
if [[ -z "$unknown" ]]; then
    echo "FAIL reset test printed no unknown_outputs"
    failed=$((failed + 1))
    broken=$((broken + 1))
    unknown=1
fi

echo "$passed passed, $failed failed"
echo "unknown_outputs = $unknown"
echo "failures = $failed"
if [[ $figures_only -eq 1 ]]; then
    [[ $broken -eq 0 ]]
else
    [[ $failed -eq 0 ]]
fi
