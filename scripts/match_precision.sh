#!/usr/bin/env bash
set -euo pipefail
out=build/precision
mkdir -p "$out"

# tolerances and largest step halved, and the record doubled to 64 samples of
# the same tone (bin 30 of 64)
python3 scripts/halve_tolerances.py benches/iq_match.sp "$out/iq_match_fine.sp" --stop 35.05u
diff benches/iq_match.sp "$out/iq_match_fine.sp" || true

sed -e 's#deck = "benches/iq_match.sp"#deck = "build/precision/iq_match_fine.sp"#' \
	-e 's#post = "python3 -m measure.iq_match"#post = "python3 -m measure.iq_match --samples 64 --bin 30"#' \
	signoff/sampler_iq.toml > "$out/iq_match_fine.toml"
if [ "$(grep -c -e 'iq_match_fine.sp' -e 'samples 64 --bin 30' "$out/iq_match_fine.toml")" != 2 ]; then
	echo "match_precision: the iq_match deck and post lines of signoff/sampler_iq.toml were not found" >&2
	exit 1
fi

# the nominal pair is matched exactly, so the first two mismatch samples are
# compared
signoff sim signoff/sampler_iq.toml iq_match --corner tt --samples 2 -j 2 --out "$out/match_committed" \
	> "$out/match_committed.txt" &
committed_pid=$!
signoff sim "$out/iq_match_fine.toml" iq_match --corner tt --samples 2 -j 2 --out "$out/match_halved" \
	> "$out/match_halved.txt" &
halved_pid=$!
wait "$committed_pid" || { echo "match_precision: the committed run failed, see $out/match_committed.txt" >&2; exit 1; }
wait "$halved_pid" || { echo "match_precision: the halved run failed, see $out/match_halved.txt" >&2; exit 1; }

python3 - "$out/match_committed/spec/values.csv" "$out/match_halved/spec/values.csv" <<'PYTHON'
import csv
import sys

ROWS = ("skew_signed", "gain_match")
WHERE = ("tt sample 1", "tt sample 2")


def samples(path):
    figures = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["where"] in WHERE and record["row"] in ROWS:
                figures[record["row"], record["where"]] = float(record["value"])
    if len(figures) != len(ROWS) * len(WHERE):
        sys.exit(f"match_precision: {path} lacks skew_signed or gain_match of tt samples 1 and 2")
    return figures


committed, halved = (samples(path) for path in sys.argv[1:])
worst = {row: 0.0 for row in ROWS}
for where in WHERE:
    skew = [figures["skew_signed", where] for figures in (committed, halved)]
    gain = [figures["gain_match", where] for figures in (committed, halved)]
    print(f"{where}: skew {skew[0]:.3f} ps committed, {skew[1]:.3f} ps halved; "
          f"gain match {gain[0]:.5f} % committed, {gain[1]:.5f} % halved")
    worst["skew_signed"] = max(worst["skew_signed"], abs(skew[0] - skew[1]))
    worst["gain_match"] = max(worst["gain_match"], abs(gain[0] - gain[1]))
print(f"largest difference: skew {worst['skew_signed']:.3f} ps, gain match {worst['gain_match']:.5f} %")
# a tenth of each limit
sys.exit(worst["skew_signed"] >= 5 or worst["gain_match"] >= 0.01)
PYTHON
