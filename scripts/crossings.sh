#!/usr/bin/env bash
# every bench of every configuration, once, at the crossings of the corner
# ranges that the signed-off corners leave out
set -euo pipefail
out=build/crossings
mkdir -p "$out"
cores=${CORES:-2}

corners() {
	cat <<'CORNERS'

# fast and hot at the low supply
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.1
temp = 70
res = "low"
cap = "low"
params = {vcm = 0.3}

# slow transistors with fast passives
[[corner]]
name = "ss_cold_passive_low"
process = "ss"
vdd = 1.1
temp = 0
res = "low"
cap = "low"
params = {vcm = 0.3}

# fast transistors with slow passives
[[corner]]
name = "ff_hot_passive_high"
process = "ff"
vdd = 1.3
temp = 70
res = "high"
cap = "high"
params = {vcm = 0.3}
CORNERS
}

status=0
configs=${*:-$(ls signoff/*.toml | grep -v '\.limits\.toml$')}
for config in $configs; do
	name=$(basename "$config" .toml)
	{ echo "include = \"$config\""; corners; } > "$out/$name.toml"
	benches=$(python3 -c 'import sys, tomllib; print(" ".join(b["name"] for b in tomllib.load(open(sys.argv[1], "rb"))["bench"]))' "$config")
	echo "crossings: $name: $benches"
	if ! signoff sim "$out/$name.toml" $benches --corner ff_hot_low,ss_cold_passive_low,ff_hot_passive_high \
		--samples 0 -j "$cores" --out "$out/$name" > "$out/$name.txt" 2>&1; then
		echo "crossings: $name failed, see $out/$name.txt" >&2
		status=1
	fi
	cat "$out/$name/spec/table.md" 2>/dev/null || { echo "crossings: $name left no table" >&2; status=1; }
done
exit $status
