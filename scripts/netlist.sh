#!/usr/bin/env bash
set -euo pipefail
sch=$1
out=$2
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# xschem exits 1 without a netlist when HOME has no .xschem
mkdir -p "${HOME:-/tmp}/.xschem"

xschem -n -s -q -x --rcfile "$rc" --tcl 'set undo_type memory' -o "$tmp" "$sch" >"$tmp/log" 2>&1 || true
name=$(basename "$sch" .sch)
if [ ! -s "$tmp/$name.spice" ]; then
  cat "$tmp/log" >&2
  echo "netlist.sh: xschem wrote no netlist for $sch" >&2
  exit 1
fi

# xschem comments out the top cell's .subckt and .ends, ends the file with .end,
# and continues a long .subckt line on commented '*+' lines
awk '
  /^\*\*\.subckt / { sub(/^\*\*/, ""); print; header = 1; next }
  header && /^\*\+/ { sub(/^\*/, ""); print; next }
  { header = 0 }
  /^\*\*\.ends/ { sub(/^\*\*/, "") }
  /^\.end$/ { next }
  { print }
' "$tmp/$name.spice" >"$out"
grep -q "^\.subckt $name " "$out" || { echo "netlist.sh: $out has no .subckt $name" >&2; exit 1; }
