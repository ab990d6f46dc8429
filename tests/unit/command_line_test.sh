#!/bin/sh
# Command line tests
generator="$1"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

pass() { echo "pass $1"; }
fail() { echo "FAIL $1"; status=1; }

# two runs give the same bytes
"$generator" cells "$work/first" > /dev/null && "$generator" cells "$work/second" > /dev/null \
  || fail "generator runs"
count=0
for file in "$work"/first/gds/* "$work"/first/lef/* "$work"/first/mag/* "$work"/first/manifest/*; do
  count=$((count + 1))
  other="$work/second/${file#"$work"/first/}"
  cmp -s "$file" "$other" || fail "byte-identical ${file#"$work"/first/}"
done
[ "$count" -ge 24 ] && pass "two runs byte-identical over $count files" || fail "too few files: $count"

# unknown cell name
if "$generator" cells "$work/third" nokit__inv_1 > "$work/out" 2> "$work/err"; then
  fail "unknown cell accepted"
else
  grep -q "unknown cell nokit__inv_1" "$work/err" && pass "unknown cell refused" \
    || fail "unknown cell message: $(cat "$work/err")"
  [ ! -e "$work/third" ] && pass "nothing written for an unknown cell" || fail "wrote for an unknown cell"
fi

# output folder that cannot be made
touch "$work/blocker"
if "$generator" cells "$work/blocker/out" > "$work/out" 2> "$work/err"; then
  fail "unwritable folder accepted"
else
  grep -q "cannot create folder" "$work/err" && pass "unwritable folder refused" \
    || fail "unwritable folder message: $(cat "$work/err")"
fi

# no arguments
if "$generator" > "$work/out" 2> "$work/err"; then
  fail "no arguments accepted"
else
  grep -q "usage" "$work/err" && pass "usage on no arguments" || fail "no usage text"
fi

exit $status
