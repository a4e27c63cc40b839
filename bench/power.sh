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
{
  echo "* power of the channel"
  cat "$header" "$netlist"
  tail -n +2 "$root/bench/power_channel.spice" | sed "s#\\\$ROOT#$root#g"
} > "$work/power_channel.sp"
start=$SECONDS
(cd "$work" && PDK=ihp-sg13g2 ngspice -b power_channel.sp > power_channel.log 2>&1)
echo "power: the channel run took $((SECONDS - start)) s" >&2
if grep -qiE '^error|failed|too small|aborted|fatal' "$work/power_channel.log"; then
  echo "power: the channel run failed, see $work/power_channel.log" >&2
  exit 1
fi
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
