#!/usr/bin/env bash
# Writes tests/faults/divider_top_short.patch from the present divider.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/cells" "$work/b/cells"
cp cells/kalreg_divider.spice "$work/a/cells/"
sed 's/^XRT  VOUT VFB VSS rppd w=0.5u l=55u$/XRT  VOUT VFB VSS rppd w=0.5u l=27.5u/' cells/kalreg_divider.spice > "$work/b/cells/kalreg_divider.spice"
cmp -s "$work/a/cells/kalreg_divider.spice" "$work/b/cells/kalreg_divider.spice" && { echo "make_patch: the XRT line was not found" >&2; exit 1; }
{
  cat <<'TEXT'
Deliberate test bug: the divider's top unit is drawn at half its length.
This is a planted fault for signoff's fault check and is never applied to the
product. The tap then sits at 5/5.5 of the output, which regulates near
0.825 V, so the output accuracy row must fail.
TEXT
  (cd "$work" && diff -u --label a/cells/kalreg_divider.spice --label b/cells/kalreg_divider.spice a/cells/kalreg_divider.spice b/cells/kalreg_divider.spice || true)
} > tests/faults/divider_top_short.patch
