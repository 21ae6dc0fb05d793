#!/bin/bash

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
tables=${LOGIC_TABLES:-tests/cases/tt}
hot_tables=${LOGIC_HOT_TABLES:-tests/cases/tt_hot}
log=build/logic
mkdir -p "$log"

fail() {
  echo "logic: $*" >&2
  exit 1
}

[ -f "$tables/corner.txt" ] || fail "no tables in $tables (tests/cases/generate.sh writes them)"
[ -f "$hot_tables/corner.txt" ] || fail "no tables in $hot_tables (tests/cases/generate.sh --temp writes them)"
make -s -C model link > "$log/make.log" 2>&1 || fail "build failed, see $log/make.log"

build/bin/logic_bench --tables "$tables" --hot-tables "$hot_tables" > "$log/bench.txt" 2> "$log/bench.err" \
  || fail "logic_bench did not run: $(tail -n 1 "$log/bench.err")"
grep -E '^(PASS|MISS) ' "$log/bench.txt"
for name in cases fails reference_timeouts; do
  grep -E "^$name = [0-9]+$" "$log/bench.txt" || fail "logic_bench printed no $name"
done

[ -f benches/reset_test.sh ] || fail "benches/reset_test.sh is missing"
bash benches/reset_test.sh > "$log/reset.txt" 2>&1 || fail "reset test did not run, see $log/reset.txt"
grep -E '^reset_unknowns = [0-9]+$' "$log/reset.txt" || fail "reset test printed no reset_unknowns"
