#!/usr/bin/env bash
set -euo pipefail
out=build/precision
mkdir -p "$out"

# every tolerance of the option line and the largest step of the tran line halved
python3 - benches/sfdr.sp "$out/sfdr_fine.sp" <<'PYTHON'
import re
import sys

source, target = sys.argv[1:]
lines = open(source).read().splitlines()
options = [k for k, line in enumerate(lines) if line.startswith("option ")]
trans = [k for k, line in enumerate(lines) if re.fullmatch(r"tran \S+ \S+ 0 \S+", line)]
if len(options) != 1 or len(trans) != 1:
    sys.exit("sfdr_precision: benches/sfdr.sp needs one option line and one tran line with a largest step")

def halved(text):
    match = re.fullmatch(r"([0-9.]+)(e-?[0-9]+)?([a-z]*)", text)
    if not match:
        sys.exit(f"sfdr_precision: cannot halve {text!r}")
    return f"{float(match[1] + (match[2] or '')) / 2:g}{match[3]}"

words = lines[options[0]].split()
names = {"reltol", "abstol", "vntol", "trtol"}
found = set()
for k, word in enumerate(words[1:], 1):
    name, _, value = word.partition("=")
    if name in names:
        words[k] = f"{name}={halved(value)}"
        found.add(name)
if found != names:
    sys.exit(f"sfdr_precision: the option line sets no {' '.join(sorted(names - found))}")
lines[options[0]] = " ".join(words)

words = lines[trans[0]].split()
words[1], words[4] = halved(words[1]), halved(words[4])
lines[trans[0]] = " ".join(words)
open(target, "w").write("\n".join(lines) + "\n")
PYTHON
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
