#!/usr/bin/env bash
# Set up and build imtau
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages that imtau builds and tests with
packages=(cmake ccache g++ make pkg-config patch libeigen3-dev nlohmann-json3-dev libcli11-dev
          libtomlplusplus-dev libssl-dev libgtest-dev libgmock-dev)
sudo=""
[ "$(id -u)" = 0 ] || sudo="sudo"
echo "setup: installing ${packages[*]}"
$sudo apt-get update -q
DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -q --no-install-recommends "${packages[@]}" >/dev/null

# tools that come with the machine, not from a package
for tool in ngspice sta yosys signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
: "${PDK_ROOT:?setup: PDK_ROOT must name the folder that holds ihp-sg13g2}"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT=$PDK_ROOT"; exit 1; }

# build
echo "setup: building in build/cmake"
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build build/cmake -j "$(nproc)"
echo "setup: done"
