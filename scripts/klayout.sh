#!/usr/bin/env bash
# KLayout in batch mode with the kit's technology and a private TMPDIR: the kit's PCell
# library writes preprocessed modules to tempfile.gettempdir(), and parallel runs sharing /tmp
# race on those files. usage: scripts/klayout.sh -r SCRIPT -rd k=v ...
set -u
: "${PDK_ROOT:?PDK_ROOT is not set}"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
TMPDIR=$tmp KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz "$@" 2> "$tmp/err.log"
rc=$?
cat "$tmp/err.log" >&2
# KLayout can print a Python error from a macro and still exit 0: treat it as a failure
if [ $rc = 0 ] && grep -q "^ERROR:" "$tmp/err.log"; then rc=1; fi
exit $rc
