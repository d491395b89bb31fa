#!/usr/bin/env bash
# Cut a release: refused while the unmet list (reports/unmet.md, specification §9.1) holds a row,
# naming every row; otherwise the library's views (lib/: LEF, Liberty, Verilog; the cells' CDLs and
# generator inputs; the reports) packed into OUT/senrec-<commit>.tar.gz (the same sources give the
# same bytes: names sorted, times and owners fixed).
# usage: scripts/release.sh UNMET OUT     exit 0 cut, 3 refused (rows listed), 1 bad input
set -u
unmet=$1 out=$2
[ -s "$unmet" ] || { echo "release: $unmet missing or empty: the unmet list did not run (make test writes it)" >&2; exit 1; }
grep -q '^| # | § | item | measured | required | since |$' "$unmet" \
    || { echo "release: $unmet: no unmet table (expected the header that scripts/unmet.py writes)" >&2; exit 1; }
n=$(grep -c '^| [0-9]' "$unmet")
if [ "$n" != 0 ]; then
    echo "release refused: $unmet holds $n unmet row(s) (specification §9.1):" >&2
    grep '^| [0-9]' "$unmet" | awk -F' [|] ' '{ sub(/^[|] /, "", $1); printf "  %s %s %s\n", $1, $2, $3 }' >&2
    exit 3
fi
rev=$(git rev-parse --short HEAD 2>/dev/null || echo unversioned)
mkdir -p "$out"
tar --sort=name --mtime=@0 --owner=0 --group=0 --numeric-owner -cf - lib cells reports docs | gzip -n > "$out/senrec-$rev.tar.gz.tmp" && mv "$out/senrec-$rev.tar.gz.tmp" "$out/senrec-$rev.tar.gz"
echo "release: $out/senrec-$rev.tar.gz (the unmet list is empty)"
