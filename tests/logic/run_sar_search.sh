#!/bin/sh
# Runs tests/cases/sar_search.sp at the typical corner with its own models and .spiceinit.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${BUILD:-build}
case $build in
  /*) ;;
  *) build=$root/$build ;;
esac

fail() {
  echo "sar_search: $*" >&2
  exit 1
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
kit=$PDK_ROOT/ihp-sg13g2
for file in "$kit/libs.tech/ngspice/models/cornerMOSlv.lib" \
            "$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
            "$kit/libs.tech/ngspice/osdi/psp103.osdi" \
            "$build/rtl/sar_cal.so"; do
  [ -f "$file" ] || fail "missing $file"
done
command -v ngspice > /dev/null || fail "ngspice not found"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/cells" "$work/tests/cases" "$build/logic"

# Own .spiceinit, so the run does not depend on HOME
cat > "$work/.spiceinit" << EOF
osdi '$kit/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$kit/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$kit/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$kit/libs.tech/ngspice/osdi/mosvar.osdi'
set num_threads=1
EOF

# Project cells with $ROOT resolved, and the library taken from this build folder
for cell in "$root"/cells/*.spice; do
  sed -e "s#[$]ROOT/build/#$build/#g" -e "s#[$]ROOT#$root#g" "$cell" > "$work/cells/$(basename "$cell")"
done

# Deck with the model header after its title line
deck=$work/tests/cases/sar_search.sp
{
  head -n 1 "$root/tests/cases/sar_search.sp"
  echo ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
  echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  tail -n +2 "$root/tests/cases/sar_search.sp"
} > "$deck"

log=$build/logic/sar_search.log
status=0
(cd "$work/tests/cases" && HOME=$work SPICE_USERINIT_DIR=$work ngspice -b sar_search.sp) > "$log" 2>&1 || status=$?
grep -E '^[a-z_0-9]+ = ' "$log" || true
[ "$status" -eq 0 ] || fail "ngspice exited with $status, see $log"

figure() {
  sed -n "s/^$1 = \([-+.0-9eE]*\)\$/\1/p" "$log" | tail -n 1
}

for index in 0 1 2 3 4 5; do
  code=$(figure "code_$index")
  expected=$(figure "expected_code_$index")
  [ -n "$code" ] && [ -n "$expected" ] || fail "no code figure for case $index"
  [ "$code" = "$expected" ] || fail "case $index ends on code $code, expected $expected"
  for name in residual_lsb boost_in_reset_max boost_in_search_min boost_in_search_max \
              boost_in_after_done_min; do
    [ -n "$(figure "${name}_$index")" ] || fail "no $name figure for case $index"
  done
done

failures=$(figure search_failures)
[ -n "$failures" ] || fail "no search_failures figure"
[ "$failures" = "0" ] || fail "$failures failed cases"
echo "sar_search: pass"
