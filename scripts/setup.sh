#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh   packages and tools the build needs
# ---------------------------------------------------------------------------
set -euo pipefail

# Python packages
export PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1
python3 -m pip install --quiet --no-cache-dir numpy pytest

# Tools of the machine image, which no registry serves
missing=""
for tool in ngspice xschem signoff make; do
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
