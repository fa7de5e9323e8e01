#!/usr/bin/env bash
# the single sampler's settling, noise, wakeup and pd_current figures on each
# channel of the quadrature pair, outside ci
set -euo pipefail
out=build/channels_iq
config=signoff/channels/sampler_iq.toml
cores=${CORES:-2}
corners=${*:-tt ss_cold ff_hot}

# signoff empties its own out folder, but a run that stops before that would
# leave the last run's figures to be read
rm -rf "$out/corners" "$out/noise"
mkdir -p "$out"

status=0
echo "channels_iq: iq_step iq_wakeup iq_pd at ${corners// /,}"
if ! signoff sim "$config" iq_step iq_wakeup iq_pd --corner "${corners// /,}" --samples 0 -j "$cores" \
	--out "$out/corners" > "$out/corners.txt" 2>&1; then
	echo "channels_iq: a run failed, see $out/corners.txt" >&2
	status=1
fi

# noise at tt only, as its row
if [[ " $corners " == *" tt "* ]]; then
	echo "channels_iq: iq_noise at tt"
	if ! signoff sim "$config" iq_noise --corner tt --samples 0 -j "$cores" \
		--out "$out/noise" > "$out/noise.txt" 2>&1; then
		echo "channels_iq: the noise run failed, see $out/noise.txt" >&2
		status=1
	fi
fi

python3 - "$out" $corners <<'PYTHON' || status=1
import re
import sys
from pathlib import Path

out = Path(sys.argv[1])
corners = sys.argv[2:]

# row, bench, figure, channels, limit, unit
ROWS = [
    ("settling", "iq_step", "settle_error_mv", "iq", ("max", 0.4), "mV"),
    ("noise", "iq_noise", "noise_uv", "iq", ("max", 120), "uV"),
    ("wakeup", "iq_wakeup", "wake_error_mv", "iq", ("max", 0.4), "mV"),
    ("ready_not_early", "iq_wakeup", "ready_sample_min", "iq", ("min", 4), ""),
    ("ready_not_late", "iq_wakeup", "ready_sample_max", "iq", ("max", 4), ""),
    ("pd_current", "iq_pd", "supply_na", "", ("max", 100), "nA"),
]


def figures(bench, corner):
    folder = out / ("noise" if bench == "iq_noise" else "corners")
    path = folder / "spec" / bench / corner / "post.log"
    if not path.is_file():
        return {}
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text())}


print("| Row | Channel | Corner | Figure | Limit | Status |")
print("|---|---|---|---|---|---|")
missed = 0
for row, bench, figure, channels, (side, bound), unit in ROWS:
    for corner in corners:
        if bench == "iq_noise" and corner != "tt":
            continue
        values = figures(bench, corner)
        for channel in channels or ["pair"]:
            name = f"{figure}_{channel}" if channels else figure
            limit = f"at {'most' if side == 'max' else 'least'} {bound:g} {unit}".strip()
            if name not in values:
                shown, status = "none", "missing"
            else:
                value = values[name]
                shown = f"{value:.4g} {unit}".strip()
                status = "met" if (value <= bound if side == "max" else value >= bound) else "missed"
            missed += status != "met"
            print(f"| {row} | {channel} | {corner} | {shown} | {limit} | {status} |")

if missed:
    sys.exit(f"channels_iq: {missed} figures missed or missing")
print("channels_iq: every figure met")
PYTHON
exit $status
