#!/usr/bin/env bash
set -euo pipefail

# DEBIAN PACKAGES
packages=()
for tool in make patch rsync; do
  command -v "$tool" >/dev/null || packages+=("$tool")
done
/usr/bin/python3 -c "import matplotlib" 2>/dev/null || packages+=(python3-matplotlib)
if ((${#packages[@]})); then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${packages[@]}"
fi

# TOOLS OF THE MACHINE IMAGE
missing=0
for tool in ngspice iverilog magic signoff /usr/bin/python3; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not installed" >&2
    missing=1
  fi
done
if ! /usr/bin/python3 -c "import klayout.db, klayout.lay, numpy" 2>/dev/null; then
  echo "setup: /usr/bin/python3 lacks the klayout or numpy module" >&2
  missing=1
fi
kit="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"
if [ ! -d "$kit/libs.tech/ngspice" ]; then
  echo "setup: the IHP SG13G2 kit is not at $kit" >&2
  missing=1
fi
exit "$missing"
