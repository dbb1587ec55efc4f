#!/usr/bin/env bash
# Install what the project needs (idempotent) and stop, naming it, at anything that cannot be installed.
set -euo pipefail
need_apt=()
command -v pdftotext >/dev/null || need_apt+=(poppler-utils)
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq && apt-get install -y -qq "${need_apt[@]}" >/dev/null
fi
# Python packages the project imports (pytest for the tests; klayout module for the drivers; matplotlib and pillow for the pictures)
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore pytest pytest-xdist klayout matplotlib pillow >/dev/null
# The EDA tools come with the machine's image, at the versions the committed figures were made with
# (Magic's capacitances depend on its version): a missing one stops the set-up, never a test skip.
missing=()
for tool in klayout magic netgen ngspice yosys iverilog vvp openroad sta; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: required tool(s) not on PATH: ${missing[*]} (the EDA image provides them: KLayout 0.30, Magic 8.3, Netgen, ngspice 45, Yosys, Icarus Verilog, OpenROAD + OpenSTA)" >&2
  exit 1
fi
: "${PDK_ROOT:=/opt/pdk}"
kit=${NT_KIT:-ihp-sg13g2}
[ -d "$PDK_ROOT/$kit" ] || { echo "setup: process kit '$kit' not found under PDK_ROOT=$PDK_ROOT (this library is drawn for ihp-sg13g2)" >&2; exit 1; }
: "${FLOW_HOME:=/opt/orfs/flow}"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "setup: OpenROAD-flow-scripts not found at FLOW_HOME=$FLOW_HOME (platform ihp-sg13g2)" >&2; exit 1; }
"${PYTHON_EXE:-/opt/eda/bin/python3}" -c "import klayout.db, docopt, pandas, yaml" \
  || { echo "setup: \$PYTHON_EXE lacks klayout/docopt/pandas/pyyaml needed by the kit's run_drc.py/run_lvs.py" >&2; exit 1; }
echo "setup: ok"
