#!/usr/bin/env bash
# Writes tests/faults/sense_caps_half.patch from the present aux.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/cells" "$work/b/cells"
cp cells/kalreg_aux.spice "$work/a/cells/"
sed -e 's/^\(XCSN  VOUT  sn    cap_cmim\) w=26u l=26u .*/\1 w=18.4u l=18.4u  ; deliberate test bug, half the 1 pF sense capacitor/' \
    -e 's/^\(XCSP  VOUT  sp    cap_cmim\) w=26u l=26u .*/\1 w=18.4u l=18.4u  ; deliberate test bug, half the 1 pF sense capacitor/' \
    cells/kalreg_aux.spice > "$work/b/cells/kalreg_aux.spice"
[ "$(diff "$work/a/cells/kalreg_aux.spice" "$work/b/cells/kalreg_aux.spice" | grep -c '^>')" = 2 ] \
  || { echo "make_model_patch: the two sense capacitor lines were not found" >&2; exit 1; }
{
  cat <<'TEXT'
Deliberate test bug: both sense capacitors of the aux are drawn at half their area.
This is a planted fault for signoff's fault check and is never applied to the
product. The build redraws the core, so the extracted aux senses half the
current on every output edge, fires later and drives PG less, and the model
bench's predicted undershoot must rise past its row.
TEXT
  (cd "$work" && diff -u --label a/cells/kalreg_aux.spice --label b/cells/kalreg_aux.spice a/cells/kalreg_aux.spice b/cells/kalreg_aux.spice || true)
} > tests/faults/sense_caps_half.patch
