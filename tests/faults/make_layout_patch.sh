#!/usr/bin/env bash
# Writes tests/faults/cc_bridge_missing.patch from the present layout script.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/layout" "$work/b/layout"
cp layout/kalreg_core.py "$work/a/layout/"
grep -v 'block.box("TM1", plate_x + side - 2.0, plate_y + 20.0' layout/kalreg_core.py > "$work/b/layout/kalreg_core.py"
cmp -s "$work/a/layout/kalreg_core.py" "$work/b/layout/kalreg_core.py" && { echo "make_layout_patch: the Cc bridge line was not found" >&2; exit 1; }
{
  cat <<'TEXT'
Deliberate test bug: the TopMetal1 bridge that joins the top plates of the two
Cc plates is left out of the layout script. This is a planted fault for
signoff's fault check and is never applied to the product. The second plate's
top is then open, so LVS of the drawn core must fail.
TEXT
  (cd "$work" && diff -u --label a/layout/kalreg_core.py --label b/layout/kalreg_core.py a/layout/kalreg_core.py b/layout/kalreg_core.py || true)
} > tests/faults/cc_bridge_missing.patch
