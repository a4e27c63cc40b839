#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
mkdir -p "$work"

# CHANNEL WITH THE SEQUENCER COSIMULATED
grep -E '^[[:space:]]*osdi[[:space:]]' "$kit/libs.tech/ngspice/.spiceinit" > "$work/.spiceinit"
# The project's .include files are written in, with $ROOT replaced, as signoff
# does for a deck bench: ngspice itself would leave $ROOT in the cosimulation's
# file name, and the sequencer would not load.
expand() {
  local line file
  while IFS= read -r line || [ -n "$line" ]; do
    if [[ $line =~ ^\.include[[:space:]]+\$ROOT/([^[:space:]]+) ]]; then
      file=$root/${BASH_REMATCH[1]}
      [ -s "$file" ] || { echo "power: missing $file" >&2; exit 1; }
      expand < "$file"
    else
      printf '%s\n' "${line//\$ROOT/$root}"
    fi
  done
}
{
  echo "* power of the channel"
  cat "$header" "$netlist"
  tail -n +2 "$root/bench/power_channel.spice" | expand
} > "$work/power_channel.sp"
if grep -q '\$ROOT' "$work/power_channel.sp"; then
  echo "power: \$ROOT left in $work/power_channel.sp" >&2
  exit 1
fi
start=$SECONDS
(cd "$work" && PDK=ihp-sg13g2 ngspice -b power_channel.sp > power_channel.log 2>&1)
echo "power: the channel run took $((SECONDS - start)) s" >&2
# A file that ngspice can't open, or a cosimulation whose ports don't match,
# is only a message in its log, and the run goes on without the sequencer.
# Gmin and source stepping may fail before the transient start finds the
# operating point; that start failing, or a failed measure, voids the run.
broken='^error|failed!|op failed|too small|aborted|fatal|unable to open|mismatched'
if grep -qiE "$broken" "$work/power_channel.log"; then
  echo "power: the channel run failed, see $work/power_channel.log" >&2
  grep -iE "$broken" "$work/power_channel.log" | head -n 5 >&2
  exit 1
fi
# The windows must open where the sequencer puts them: A's first at 16.25 ns
# and B's first a window later.
python3 - "$work/power_channel.log" <<'EOF2'
import re
import sys

text = open(sys.argv[1]).read()
expected = {"open_a": 16.25e-9, "open_b": 46.25e-9}
for name, at in expected.items():
    found = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        sys.exit(f"power: no {name} in the channel run, so the sequencer did not run")
    if abs(float(found[-1]) - at) > 1e-9:
        sys.exit(f"power: {name} at {float(found[-1]) * 1e9:.2f} ns, expected {at * 1e9:.2f} ns")
EOF2
# ngspice's progress line has no newline, so the figure may follow it on the same line
channel=$(grep -oE 'channel_power_mw = [-+0-9.eE]+' "$work/power_channel.log" | tail -n 1 | awk '{print $3}')
[ -n "$channel" ] || { echo "power: no channel power in $work/power_channel.log" >&2; exit 1; }

# SEQUENCER GATES ON TRANSISTORS
start=$SECONDS
logic=$(bash "$root/bench/logic_power.sh" | awk '/^logic_power_mw = / {print $3}')
echo "power: the gate-level run took $((SECONDS - start)) s" >&2
[ -n "$logic" ] || { echo "power: no logic power" >&2; exit 1; }

# FIGURES
echo "channel_power_mw = $channel"
echo "logic_power_mw = $logic"
python3 -c "import sys; print(f'power_mw = {float(sys.argv[1]) + float(sys.argv[2]):.4f}')" "$channel" "$logic"
