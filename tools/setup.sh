#!/usr/bin/env bash
# Install the packages of the build and tests
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages
echo "setup: Debian packages"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make python3 python3-venv >/dev/null

# Python packages, in a virtual environment under build/
# A system Python may refuse installs of its own (PEP 668), so the build never
# installs into it. The Makefile and CI put build/venv/bin first on the PATH.
echo "setup: Python packages in build/venv"
if [ ! -x build/venv/bin/python3 ]; then
    python3 -m venv build/venv
fi
build/venv/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# tools that come with the machine
for tool in ngspice iverilog vvp klayout magic netgen signoff; do
    command -v "$tool" >/dev/null || { echo "setup: missing tool $tool"; exit 1; }
done
echo "setup: done"
