#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# SYSTEM PACKAGES
export DEBIAN_FRONTEND=noninteractive
if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends make g++ python3-venv >/dev/null
fi

# PYTHON
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1
python3 -m venv --system-site-packages build/venv
build/venv/bin/python -m pip install -q numpy pytest gdstk

# Tools that come with the machine: a missing one stops the set-up here
for tool in ngspice verilator iverilog openvaf yosys magic netgen klayout signoff; do
  command -v "$tool" >/dev/null || { echo "$tool is not installed" >&2; exit 1; }
done
touch build/venv/installed
