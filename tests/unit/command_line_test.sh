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

# chain of any sizing
if "$generator" chain "$work/chain" gbhv__clkbuf_8 X 4:420:1495 8:425:1150 > "$work/out" 2> "$work/err"; then
  missing=""
  for file in gds/gbhv__clkbuf_8.gds mag/gbhv__clkbuf_8.mag manifest/gbhv__clkbuf_8.json \
      lef/gbhv__clkbuf_8.lef; do
    [ -s "$work/chain/$file" ] || missing="$missing $file"
  done
  [ -z "$missing" ] && pass "chain writes its views" || fail "chain did not write:$missing"
  grep -q '"w_um": 1.495' "$work/chain/manifest/gbhv__clkbuf_8.json" \
    && pass "chain takes its widths" || fail "chain widths not in the manifest"
else
  fail "chain runs: $(cat "$work/err")"
fi

# chain stage off the grid
if "$generator" chain "$work/offgrid" gbhv__clkbuf_8 X 4:420:1502 > "$work/out" 2> "$work/err"; then
  fail "stage off the grid accepted"
else
  grep -q "off the 5 nm grid" "$work/err" && pass "stage off the grid refused" \
    || fail "off-grid message: $(cat "$work/err")"
  [ ! -e "$work/offgrid" ] && pass "nothing written for a bad stage" || fail "wrote for a bad stage"
fi

# tree plan
if "$generator" plan 16 > "$work/plan.json" 2> "$work/err"; then
  grep -q '"finals": \[' "$work/plan.json" && grep -c '"cell": "gbhv__clkbuf_16"' "$work/plan.json" \
    | grep -qx 16 && pass "plan of 16 outputs has 16 finals" || fail "plan text: $(head -3 "$work/plan.json")"
else
  fail "plan runs: $(cat "$work/err")"
fi
for count in 12 1x; do
  if "$generator" plan "$count" > "$work/out" 2> "$work/err"; then
    fail "plan of $count outputs accepted"
  else
    grep -q "$count" "$work/err" && pass "plan of $count outputs refused" \
      || fail "plan $count message: $(cat "$work/err")"
  fi
done

# macro views, byte-identical on a second run
if "$generator" macro "$work/macro" --outputs 16 > "$work/out" 2> "$work/err" &&
   "$generator" macro "$work/macro2" --outputs 16 > /dev/null 2>&1; then
  missing=""
  for file in gds/gbhv__clkfan_16.gds mag/gbhv__clkfan_16.mag mag/gbhv__clkfan_16_tile.mag \
      lef/gbhv__clkfan_16.lef manifest/gbhv__clkfan_16.json gds/gbhv__clkfan_16_halo.gds \
      gds/gbhv__clkfan_16_cut.gds; do
    [ -s "$work/macro/$file" ] || missing="$missing $file"
    cmp -s "$work/macro/$file" "$work/macro2/$file" || missing="$missing $file(differs)"
  done
  [ -z "$missing" ] && pass "macro writes its views" || fail "macro views:$missing"
else
  fail "macro runs: $(cat "$work/err")"
fi
for count in 12 1x; do
  if "$generator" macro "$work/bad$count" --outputs "$count" > "$work/out" 2> "$work/err"; then
    fail "macro of $count outputs accepted"
  else
    grep -q "$count" "$work/err" && pass "macro of $count outputs refused" \
      || fail "macro $count message: $(cat "$work/err")"
    [ ! -e "$work/bad$count" ] && pass "nothing written for $count outputs" \
      || fail "wrote for $count outputs"
  fi
done

# no arguments
if "$generator" > "$work/out" 2> "$work/err"; then
  fail "no arguments accepted"
else
  grep -q "usage" "$work/err" && pass "usage on no arguments" || fail "no usage text"
fi

exit $status
