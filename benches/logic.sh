#!/usr/bin/env bash
# usage: benches/logic.sh [out_dir], from the project root
set -euo pipefail

out=${1:-${SIGNOFF_DIR:?give an output folder}}
pdk=${PDK_ROOT:-/opt/pdk}
kit=$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rtl=rtl/trabrok_ctrl.sv
model=model/trabrok.sv
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
mkdir -p "$out"

die() {
  echo "logic: $*" >&2
  exit 1
}

# gate netlist from make ctrl, unless one is given
if [[ -z ${CTRL_NETLIST:-} ]]; then
  ${MAKE:-make} --no-print-directory -s ctrl >"$out/make.log" 2>&1 \
    || { cat "$out/make.log" >&2; die "make ctrl failed"; }
  CTRL_NETLIST=build/ctrl/trabrok_ctrl.v
fi
[[ -s $CTRL_NETLIST ]] || die "no gate netlist $CTRL_NETLIST"
for f in "$rtl" "$model" "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v"; do
  [[ -s $f ]] || die "missing $f"
done
command -v "$iverilog" >/dev/null || die "$iverilog not found"
command -v "$vvp" >/dev/null || die "$vvp not found"

failures=0
unknown=0

# one bench on one view; its summary line must be there, whatever vvp returns
run() {
  local tb=$1 view=$2 log vvp_rc passed failed
  shift 2
  log=$out/$tb.$view.log
  "$iverilog" -g2012 -o "$out/$tb.$view.vvp" "tests/logic/$tb.sv" "$@" \
    >"$out/$tb.$view.compile.log" 2>&1 \
    || { cat "$out/$tb.$view.compile.log" >&2; die "$tb ($view) does not compile"; }
  vvp_rc=0
  "$vvp" -n "$out/$tb.$view.vvp" >"$log" 2>&1 || vvp_rc=$?

  read -r passed failed < <(sed -nE "s/^$tb: ([0-9]+) passed, ([0-9]+) failed.*/\1 \2/p" "$log" | tail -n 1) \
    || { tail -n 20 "$log" >&2; die "$tb ($view): no summary in $log (vvp exit $vvp_rc)"; }
  if ((vvp_rc != 0 && failed == 0)); then
    tail -n 20 "$log" >&2
    die "$tb ($view): vvp exit $vvp_rc with no failed check"
  fi
  ((passed + failed > 0)) || die "$tb ($view) checked nothing"
  grep -E "^FAIL" "$log" | head -n 5 || true
  sed -nE "s/^$tb: (core_on dips .*)/logic: $tb ($view) \1/p" "$log"
  echo "logic: $tb ($view) passed $passed, failed $failed"
  failures=$((failures + failed))

  if [[ $tb == tb_reset ]]; then
    local n
    n=$(sed -nE "s/^tb_reset: ([0-9]+) outputs unknown after reset.*/\1/p" "$log" | tail -n 1)
    [[ -n $n ]] || die "tb_reset ($view): no count of unknown outputs in $log"
    echo "logic: tb_reset ($view) outputs unknown after reset: $n"
    if ((n > unknown)); then unknown=$n; fi
  fi
  return 0
}

for tb in tb_trabrok_ctrl tb_reset; do
  run "$tb" rtl "$rtl"
  run "$tb" gates "$CTRL_NETLIST" "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v"
done

# the logic driving the real-number model
run tb_model rtl "$model" "$rtl"
run tb_model gates "$model" "$CTRL_NETLIST" "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
