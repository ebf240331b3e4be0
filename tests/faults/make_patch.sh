#!/usr/bin/env bash
# Writes tests/faults/miller_to_vss.patch from the present kalreg_core.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/cells" "$work/b/cells"
cp cells/kalreg_core.spice "$work/a/cells/"
sed 's/^XMIL  PG VOUT kalreg_miller$/XMIL  PG VSS kalreg_miller/' cells/kalreg_core.spice > "$work/b/cells/kalreg_core.spice"
cmp -s "$work/a/cells/kalreg_core.spice" "$work/b/cells/kalreg_core.spice" && { echo "make_patch: the XMIL line was not found" >&2; exit 1; }
{
  cat <<'TEXT'
Deliberate test bug: the Miller network's far end is wired to VSS instead of VOUT.
This is a planted fault for signoff's fault check and is never applied to the
product. Cc then loads PG to ground with no pole splitting, so the phase margin
row must fail.
TEXT
  (cd "$work" && diff -u --label a/cells/kalreg_core.spice --label b/cells/kalreg_core.spice a/cells/kalreg_core.spice b/cells/kalreg_core.spice || true)
} > tests/faults/miller_to_vss.patch
