#!/usr/bin/env bash
# the pair's match bench with 30 fixed-seed mismatch samples at each corner
set -euo pipefail
out=build/mismatch_iq
cores=${CORES:-2}
mkdir -p "$out"

for corner in tt ss_cold ff_hot; do
	signoff sim signoff/sampler_iq.toml iq_match --corner "$corner" --samples 30 -j "$cores" \
		--out "$out/$corner" > "$out/$corner.txt" \
		|| { echo "mismatch_iq: the run at $corner failed, see $out/$corner.txt" >&2; exit 1; }
	python3 -m measure.mismatch_iq "$out/$corner/spec/values.csv" --corner "$corner" --samples 30
done
