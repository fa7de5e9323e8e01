#!/usr/bin/env bash
set -euo pipefail
out=build/precision
mkdir -p "$out"

# every tolerance of the option line and the largest step of the tran line halved
python3 scripts/halve_tolerances.py benches/sfdr.sp "$out/sfdr_fine.sp"
diff benches/sfdr.sp "$out/sfdr_fine.sp" || true

sed 's#deck = "benches/sfdr.sp"#deck = "build/precision/sfdr_fine.sp"#' signoff/sampler.toml > "$out/sfdr_fine.toml"
if ! grep -q 'deck = "build/precision/sfdr_fine.sp"' "$out/sfdr_fine.toml"; then
	echo "sfdr_precision: the sfdr deck line of signoff/sampler.toml was not found" >&2
	exit 1
fi

signoff sim signoff/sampler.toml sfdr --corner tt --samples 0 -j 1 --out "$out/committed" > "$out/committed.txt" &
committed_pid=$!
signoff sim "$out/sfdr_fine.toml" sfdr --corner tt --samples 0 -j 1 --out "$out/halved" > "$out/halved.txt" &
halved_pid=$!
# a run that fails stops the target, whatever it printed
wait "$committed_pid" || { echo "sfdr_precision: the committed run failed, see $out/committed.txt" >&2; exit 1; }
wait "$halved_pid" || { echo "sfdr_precision: the halved run failed, see $out/halved.txt" >&2; exit 1; }

figure() { grep -o 'sfdr_db=[-0-9.e]*' "$1" | head -n 1 | cut -d= -f2; }
committed=$(figure "$out/committed.txt")
halved=$(figure "$out/halved.txt")
if [ -z "$committed" ] || [ -z "$halved" ]; then
	echo "sfdr_precision: a run gave no sfdr_db, see $out" >&2
	exit 1
fi
python3 -c "import sys; a, b = map(float, sys.argv[1:]); print(f'committed {a:.2f} dB, halved {b:.2f} dB, difference {abs(a - b):.2f} dB'); sys.exit(abs(a - b) >= 0.5)" "$committed" "$halved"
