#!/usr/bin/env bash
# installs the distribution packages that the build and tests use, and checks the machine's own tools
set -euo pipefail

missing=()
for tool in tclsh:tcl make:make rsync:rsync flock:util-linux nproc:coreutils; do
    command -v "${tool%%:*}" >/dev/null || missing+=("${tool#*:}")
done
[ -d /usr/share/tcltk/tcllib2.0 ] || [ -d /usr/share/tcltk/tcllib1.21 ] || missing+=(tcllib)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# tools of the machine image, which no package provides
for tool in signoff ngspice xschem iverilog vvp magic netgen klayout openroad yosys; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT has no sky130A" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME holds no OpenROAD flow" >&2; exit 1; }
