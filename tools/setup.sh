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
for tool in ngspice iverilog vvp magic signoff /usr/bin/python3 openroad yosys klayout; do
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
flow="${FLOW_HOME:-/opt/orfs/flow}"
if [ ! -f "$flow/Makefile" ] || [ ! -d "$flow/platforms/ihp-sg13g2" ]; then
  echo "setup: the OpenROAD flow scripts with the ihp-sg13g2 platform are not at $flow" >&2
  missing=1
fi
probe=$(mktemp --suffix=.sv)
echo "module probe (input logic a, output logic b); assign b = a; endmodule" >"$probe"
if ! yosys -q -p "read_slang $probe" >/dev/null 2>&1; then
  echo "setup: yosys cannot read SystemVerilog with its built-in read_slang" >&2
  missing=1
fi
rm -f "$probe"
exit "$missing"
