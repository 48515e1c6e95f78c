#!/usr/bin/env bash
# Debian packages that husk builds and tests with. ngspice 45, Magic, Yosys, Icarus Verilog,
# OpenSTA and signoff are the machine's own (see README); this installs the rest.
set -euo pipefail
packages=(cmake g++ make pkg-config libeigen3-dev googletest libgtest-dev nlohmann-json3-dev
          libtomlplusplus-dev libcli11-dev zlib1g-dev ccache rsync time coreutils python3)
missing=()
for p in "${packages[@]}"; do dpkg -s "$p" > /dev/null 2>&1 || missing+=("$p"); done
if [ ${#missing[@]} -gt 0 ]; then
  sudo=""
  [ "$(id -u)" -ne 0 ] && sudo="sudo"
  $sudo apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq "${missing[@]}"
fi
for tool in ngspice magic yosys iverilog vvp sta signoff stdbuf; do
  command -v "$tool" > /dev/null || { echo "install-deps: $tool is not on PATH; husk needs it" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "install-deps: \$PDK_ROOT has no sky130A" >&2; exit 1; }
echo "install-deps: all present"
