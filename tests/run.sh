#!/bin/sh
# own tests, build and sign-off, counted; the last line is the count
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
passed=0
failed=0
magic_batch="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

# runs a command into build/tests/$name.out, shows it and sets status
logged() {
    echo "== $name"
    "$@" >build/tests/$name.out 2>&1 </dev/null
    status=$?
    cat build/tests/$name.out
}

# a suite prints its own "N passed, N failed"; no such line counts as one failure
suite() {
    name=$1
    shift
    logged "$@"
    counts=$(grep -E '^[0-9]+ passed, [0-9]+ failed' build/tests/$name.out | tail -n 1)
    if [ -z "$counts" ]; then
        echo "$name: no count line (exit $status)"
        failed=$((failed + 1))
        return
    fi
    set -- $counts
    passed=$((passed + $1))
    failed=$((failed + $3))
    if [ "$status" -ne 0 ] && [ "$3" -eq 0 ]; then
        echo "$name: exit $status with no failed test"
        failed=$((failed + 1))
    fi
}

# pytest's summary line, "N failed, N passed" in any order
pysuite() {
    name=$1
    shift
    logged "$@"
    summary=$(grep -E '^=+ .*(passed|failed|error).* in [0-9.]+s' build/tests/$name.out | tail -n 1)
    ok=$(echo "$summary" | grep -oE '[0-9]+ passed' | grep -oE '[0-9]+')
    bad=0
    for count in $(echo "$summary" | grep -oE '[0-9]+ (failed|errors?)' | grep -oE '^[0-9]+'); do
        bad=$((bad + count))
    done
    if [ -z "$summary" ] || { [ "$status" -ne 0 ] && [ "$bad" -eq 0 ]; }; then
        echo "$name: no summary line or exit $status"
        failed=$((failed + 1))
        return
    fi
    passed=$((passed + ${ok:-0}))
    failed=$((failed + bad))
}

# a step passes on exit 0; a signoff run also needs a PASS or OPEN verdict
step() {
    name=$1
    shift
    logged "$@"
    verdict=$(grep -E '^SIGNOFF ' build/tests/$name.out | tail -n 1)
    case "$name:$status:$verdict" in
        signoff_*:0:"SIGNOFF PASS"*|signoff_*:0:"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
        signoff_*) failed=$((failed + 1)); echo "$name: failed (exit $status)" ;;
        *:0:*) passed=$((passed + 1)) ;;
        *) failed=$((failed + 1)); echo "$name: failed (exit $status)" ;;
    esac
}

suite sizing tclsh tests/sizing.test
pysuite pytest python3 -m pytest -p no:cacheprovider tests
suite primitives sh -c "$magic_batch < tests/primitives.test"
suite rings_test sh -c "$magic_batch < tests/rings.test"
step sizing_run make sizing
step adc make adc
step arrays tclsh cells/arrays.tcl build/cells
step cdac_extract signoff extract signoff/sar8.toml cdac
step capratio python3 checks/capratio.py build/extracted/cdac.spice --crosscheck --report build/capratio/cdac_extracted.tcl
ring_cells=$(python3 -c 'import sys, tomllib; print(*(cell for name in sys.argv[1:] for cell in tomllib.load(open(name, "rb"))["library"]["cells"]))' signoff/sinter.toml signoff/sar8.toml)
suite rings sh -c "$magic_batch checks/rings.tcl $ring_cells"
step benches make benches
suite cellsizes tclsh tests/cellsizes.test
step lock signoff lock
step signoff_sinter signoff run signoff/sinter.toml -j "${JOBS:-$(nproc)}"
step signoff_sar8 signoff run signoff/sar8.toml -j "${JOBS:-$(nproc)}"
suite crosscheck python3 benches/crosscheck.py

echo "== signoff/pending"
cat signoff/pending
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
