#!/usr/bin/env bash
set -euo pipefail

bench=${1:?usage: tb/run.sh seq_tb|seq_reset}
root=$(pwd)
work=${SIGNOFF_DIR:?run from signoff, which sets SIGNOFF_DIR}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

case $bench in
  seq_tb)    sources=(tb/seq_tb.sv tb/seq_monitor.sv model/essgmf_model.sv rtl/essgmf_seq.sv)
             figures=(checks failures) ;;
  seq_reset) sources=(tb/seq_reset.sv rtl/essgmf_seq.sv)
             figures=(unknown outputs_checked) ;;
  *)         echo "Error: unknown bench $bench" >&2; exit 1 ;;
esac

# BUILD
# The kit's cell models print a "sorry" line for every ifnone path, which is
# harmless as specify timing is not simulated.
rm -f "$work/$bench.vvp"
iverilog -g2012 -s "$bench" -o "$work/$bench.vvp" "${sources[@]/#/$root/}" \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2>&1 | { grep -v "sorry" || true; } >&2
if [ ! -s "$work/$bench.vvp" ]; then
  echo "Error: $bench did not compile" >&2
  exit 1
fi

# RUN
# The run folder holds no model parameter file, so the model keeps its tt defaults.
cd "$work"
vvp -n "$bench.vvp" >"$bench.log" 2>&1 || { cat "$bench.log"; echo "Error: vvp failed" >&2; exit 1; }
cat "$bench.log"
for name in "${figures[@]}"; do
  if [ "$(grep -cE "^$name = [0-9]+$" "$bench.log")" != 1 ]; then
    echo "Error: $bench printed no single line '$name = N'" >&2
    exit 1
  fi
done
