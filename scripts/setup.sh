#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh   packages and tools the build needs
# ---------------------------------------------------------------------------
set -euo pipefail

# Python packages, in a virtual environment under build/
# The first python3 on PATH may be externally managed (PEP 668), so nothing
# is installed into it. The Makefile puts build/venv/bin first on PATH.
export PIP_DISABLE_PIP_VERSION_CHECK=1
venv=build/venv
if [[ ! -x $venv/bin/python3 ]]; then
    python3 -m venv "$venv"
fi
"$venv/bin/python3" -m pip install --quiet --no-cache-dir numpy matplotlib pytest docutils

# Tools of the machine image, which no registry serves
missing=""
for tool in ngspice openvaf xschem signoff make; do
    command -v "$tool" >/dev/null || missing="$missing $tool"
done
if [[ -n $missing ]]; then
    echo "setup: missing on PATH:$missing" >&2
    exit 1
fi
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
if [[ ! -f $kit/libs.tech/ngspice/models/cornerMOShv.lib ]]; then
    echo "setup: no ihp-sg13g2 kit under PDK_ROOT=${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi

# KLayout's Python module, for the drawn core
layout_python=${PYTHON_EXE:-/opt/eda/bin/python}
if ! "$layout_python" -c "import klayout.db" 2>/dev/null; then
    echo "setup: $layout_python has no klayout module (set PYTHON_EXE)" >&2
    exit 1
fi
