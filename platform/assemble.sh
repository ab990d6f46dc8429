#!/bin/sh
# Assemble the gbhv platform
#
# usage: assemble.sh BUILD OUT CELL...
# Copies platform/gbhv to OUT and adds the kit's technology LEF with the site
# gbhv, one LEF of the cells, their GDS and the Liberty of every corner.
set -eu

build=$1
out=$2
shift 2
here=$(dirname "$0")
kit_lef=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

# check the inputs
for file in "$kit_lef" "$build/lef/gbhv_site.lef"; do
  [ -f "$file" ] || { echo "assemble: $file is missing" >&2; exit 1; }
done
[ $# -gt 0 ] || { echo "assemble: no cells given" >&2; exit 1; }
ls "$build"/lib/gbhv__*.lib > /dev/null

rm -rf "$out"
mkdir -p "$out/lef" "$out/lib" "$out/gds"
cp "$here"/gbhv/* "$out/"

# kit technology LEF, with the site before its end
grep -q '^END LIBRARY' "$kit_lef"
grep -q '^SITE gbhv' "$build/lef/gbhv_site.lef"
{
  sed '/^END LIBRARY/,$d' "$kit_lef"
  sed -n '/^SITE gbhv/,/^END gbhv/p' "$build/lef/gbhv_site.lef"
  printf '\nEND LIBRARY\n'
} > "$out/lef/gbhv.tlef"

# one cell LEF, and the GDS of each cell
{
  printf '# gbhv cells, joined by platform/assemble.sh from build/lef\n'
  printf 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
  for cell in "$@"; do
    grep -q "^END $cell\$" "$build/lef/$cell.lef"
    sed -n "/^MACRO $cell\$/,/^END $cell\$/p" "$build/lef/$cell.lef"
    printf '\n'
    cp "$build/gds/$cell.gds" "$out/gds/"
  done
  printf 'END LIBRARY\n'
} > "$out/lef/gbhv_merged.lef"

cp "$build"/lib/gbhv__*.lib "$out/lib/"
echo "assemble: platform in $out with $# cells"
