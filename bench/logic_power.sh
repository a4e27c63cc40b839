#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}")
header=$(realpath -m "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}")
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
gates=$root/build/sequencer/sequencer_gates.spice
stdcell=$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

for file in "$header" "$gates" "$stdcell"; do
  if [ ! -s "$file" ]; then
    echo "logic_power: missing $file" >&2
    exit 1
  fi
done
if [ "$gates" -ot "$root/rtl/sequencer.sv" ]; then
  echo "logic_power: $gates is older than rtl/sequencer.sv, run make sequencer-map" >&2
  exit 1
fi
mkdir -p "$work"

# OSDI
grep -E '^[[:space:]]*osdi[[:space:]]' "$kit/libs.tech/ngspice/.spiceinit" > "$work/.spiceinit" || true
if ! grep -q psp103 "$work/.spiceinit"; then
  echo "logic_power: no OSDI lines in the kit's .spiceinit" >&2
  exit 1
fi

# DECK
# The run starts from zero on every node (uic) and ramps the supplies in 1 ns
# with reset held low, so that no operating point of the latches has to be
# solved. The first frame is measured, from the falling clock edge before A's
# first window (15 ns) over the 24 cycles of 2S. KLU, a relative tolerance of
# 3e-3 and a largest step of 100 ps cut the run to about four minutes on one
# core. Over 15 to 25 ns they gave an average within 1% of a run with the
# default tolerance and steps of 5 ps at most.
cat > "$work/logic_power.sp" <<EOF
* sequencer gates on transistors at 400 MHz
.include $header
.include $stdcell
.include $gates

vsupply vdd 0 PWL(0 0 1n {vdd})
vdriver vdriver 0 PWL(0 0 1n {vdd})

* CLOCK AND RESET
vclock clock_source 0 PULSE(0 {vdd} 1.23n 40p 40p 1.21n 2.5n)
rclock clock_source clock_pad 50
vclock_pin clock_pad clk 0
vreset rst_n 0 PWL(0 0 4.98n 0 5.02n {vdd})

* PINS
* WSTART 0, WLEN 12, SLEN 12, MODE 00
vlow low 0 0
vhigh high 0 PWL(0 0 1n {vdd})

xsequencer clk rst_n low low low low low low low low low low high high
+ low low high high low low low low low low
+ win_a win_b rst_a rst_b test_en valid_a valid_b abut_idle vdd 0 sequencer

* SWITCH DRIVER INPUTS
* The load inverters have their own supply, so that only their gates load
* the logic.
.subckt driver_input in supply
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6
xp out in supply supply sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6
.ends driver_input

xload_win_a win_a vdriver driver_input
xload_win_b win_b vdriver driver_input
xload_rst_a rst_a vdriver driver_input
xload_rst_b rst_b vdriver driver_input
xload_test test_en vdriver driver_input
xload_valid_a valid_a vdriver driver_input
xload_valid_b valid_b vdriver driver_input
xload_abut_idle abut_idle vdriver driver_input

.control
set num_threads=1
option klu reltol=3e-3
save vdd clk win_a win_b vsupply#branch vclock_pin#branch
tran 100p 75.2n uic
let supply_power = -v(vdd)*i(vsupply)
let clock_power = v(clk)*i(vclock_pin)
meas tran supply_w AVG supply_power from=15n to=75n
meas tran clock_w AVG clock_power from=15n to=75n
meas tran open_a WHEN v(win_a)=0.6 RISE=1
meas tran window_a TRIG v(win_a) VAL=0.6 RISE=1 TARG v(win_a) VAL=0.6 FALL=1
meas tran delay_b TRIG v(win_a) VAL=0.6 RISE=1 TARG v(win_b) VAL=0.6 RISE=1
echo "result supply_w $&supply_w clock_w $&clock_w open_a $&open_a window_a $&window_a delay_b $&delay_b"
.endc
.end
EOF

# RUN
cd "$work"
status=0
PDK=ihp-sg13g2 ngspice -b logic_power.sp > logic_power.log 2>&1 || status=$?
if [ "$status" != 0 ] || grep -qiE 'error|failed|too small|aborted|fatal' logic_power.log; then
  echo "logic_power: ngspice failed (exit $status), see $work/logic_power.log" >&2
  grep -iE 'error|failed|too small|aborted|fatal' logic_power.log | head -n 20 >&2 || true
  exit 1
fi

# FIGURE
# The clock pin's power is counted with the supply's, because on the chip the
# clock tree draws it from VDD.
python3 - logic_power.log <<'EOF'
import math
import sys

values = None
for line in open(sys.argv[1]):
    fields = line.split()
    if fields[:1] == ["result"]:
        try:
            values = dict(zip(fields[1::2], map(float, fields[2::2])))
        except ValueError:
            sys.exit(f"logic_power: unreadable result line: {line.strip()}")
names = {"supply_w", "clock_w", "open_a", "window_a", "delay_b"}
if not values or set(values) != names or not all(map(math.isfinite, values.values())):
    sys.exit("logic_power: no complete result line in the log")

# A's first window must open at the edge of 16.25 ns, last 12 cycles, and B's
# follow it 12 cycles later, so that the 2S average covers one whole frame.
checks = [("opening of A", values["open_a"], 16.25e-9, 0.5e-9),
          ("window of A", values["window_a"], 30e-9, 0.1e-9),
          ("window of B after A", values["delay_b"], 30e-9, 0.1e-9)]
for name, value, expected, tolerance in checks:
    if abs(value - expected) > tolerance:
        sys.exit(f"logic_power: {name} at {value * 1e9:.3f} ns, expected {expected * 1e9:.2f} ns")
if values["supply_w"] <= 0 or values["clock_w"] <= 0:
    sys.exit("logic_power: power not positive")

print(f"supply {values['supply_w'] * 1e3:.4f} mW, clock pin {values['clock_w'] * 1e3:.4f} mW",
      file=sys.stderr)
print(f"logic_power_mw = {(values['supply_w'] + values['clock_w']) * 1e3:.4f}")
EOF
