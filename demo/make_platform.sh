#!/usr/bin/env bash
# Build the ORFS platform folder for our library OUTSIDE the repository.
# usage: make_platform.sh DIR VIEWS   (VIEWS: the folder demo/libviews.py wrote: gds/ lef/ lib/)
# Kit technology files come from $FLOW_HOME/platforms/ihp-sg13g2; everything else is ours.
set -euo pipefail
out=$1; views=$2; root=$(cd "$(dirname "$0")/.." && pwd); kit=$FLOW_HOME/platforms/ihp-sg13g2
rm -rf "$out"; mkdir -p "$out"/{lef,lib,gds,cdl}
cp "$kit"/lef/sg13g2_tech.lef "$out"/lef/
cp "$kit"/{setRC.tcl,fastroute.tcl,fill.json,rcx_patterns.rules,sg13g2.lyt,sg13g2.lyp,sg13g2.map} "$out"/
cp "$root"/demo/platform/* "$out"/
cp "$views"/lef/nibbletree.lef "$out"/lef/
cp "$views"/lib/nibbletree_*.lib "$out"/lib/
cp "$views"/gds/nibbletree.gds "$out"/gds/
cat "$root"/cdl/*.cdl > "$out"/cdl/nibbletree.cdl
# every corner's Liberty the config names (typ, slow, fast: tech/signoff.py STA_CORNERS) must be there
for f in $(sed -nE 's/^export (TYP|SLOW|FAST)_LIB_FILES = \$\(PLATFORM_DIR\)\/(\S+)$/\2/p' "$out"/config.mk); do
  [ -f "$out/$f" ] || { echo "make_platform.sh: $f missing in $views/lib" >&2; exit 1; }
done
echo "platform: $out"
