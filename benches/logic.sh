#!/bin/sh
# ----------------------------------------------------------------------------
# logic.sh  search testbench and Icarus reset test
# ----------------------------------------------------------------------------
# The figures are judged by the caller, so failures above zero still exit 0.
# A failed compile or run, or a log without its one figure line, does not.
set -u

work=${SIGNOFF_DIR:-build/logic_work}
mkdir -p "$work" || exit 1

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

sources="model/trim_dac_model.sv model/comparator_model.sv rtl/sar_calibration.sv rtl/sar_iq.sv"

run_bench() {
    bench=$1
    figure=$2

    # The testbench goes first so that its timescale covers the files after it
    if ! iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" "benches/$bench.sv" $sources \
            > "$work/$bench.compile.log" 2>&1; then
        cat "$work/$bench.compile.log" >&2
        echo "$bench: compile failed" >&2
        return 1
    fi
    cat "$work/$bench.compile.log" >&2

    vvp -n -N "$work/$bench.vvp" > "$work/$bench.log" 2>&1
    status=$?
    cat "$work/$bench.log"
    if [ "$status" -ne 0 ]; then
        echo "$bench: run failed with status $status" >&2
        return 1
    fi

    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$work/$bench.log")
    if [ "$lines" -ne 1 ]; then
        echo "$bench: $lines lines of $figure in the log, expected one" >&2
        return 1
    fi
}

# Both benches run even when the first fails
result=0
run_bench logic_tb failures        || result=1
run_bench reset_tb unknown_outputs || result=1
exit $result
