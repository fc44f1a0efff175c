#!/usr/bin/env bash
# Install the packages of the build and tests
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages
echo "setup: Debian packages"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make >/dev/null

# Python packages
echo "setup: Python packages"
python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# tools that come with the machine
for tool in ngspice iverilog vvp klayout magic netgen signoff; do
    command -v "$tool" >/dev/null || { echo "setup: missing tool $tool"; exit 1; }
done
echo "setup: done"
