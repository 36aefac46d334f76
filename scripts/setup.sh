#!/usr/bin/env bash
# Tools the build and tests need. Debian packages are installed when missing; the simulators and
# the sign-off command come with the machine and must be present.
set -euo pipefail

apt_packages=()
command -v tclsh >/dev/null 2>&1 || apt_packages+=(tcl)
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || apt_packages+=(tcl)
command -v make >/dev/null 2>&1 || apt_packages+=(make)
command -v rsync >/dev/null 2>&1 || apt_packages+=(rsync)
if ((${#apt_packages[@]})); then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: missing ${apt_packages[*]} and not root to install them" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${apt_packages[@]}"
fi

missing=0
for tool in ngspice iverilog vvp tclsh python3 magic signoff yosys openroad klayout; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not installed" >&2
        missing=1
    fi
done
ivlng=$(dirname "$(command -v ngspice)")/../lib/ngspice/ivlng.so
if [ ! -f "$ivlng" ]; then
    echo "setup: ngspice has no Icarus co-simulation library ($ivlng)" >&2
    missing=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2
    missing=1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ]; then
    echo "setup: FLOW_HOME does not hold the OpenROAD flow for ihp-sg13g2" >&2
    missing=1
fi
exit $missing
