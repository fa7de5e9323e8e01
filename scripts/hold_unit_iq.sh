#!/usr/bin/env bash
# the match bench at tt on a copy of the project with one hold unit of channel i
# made 0.13% larger
set -euo pipefail
out=build/hold_unit_iq
rm -rf "$out"
mkdir -p "$out/copy/build"

git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$out/copy"
for folder in layout flow venv; do
	test -d "build/$folder" || { echo "hold_unit_iq: build/$folder is missing, run make layout first" >&2; exit 1; }
	ln -s "$PWD/build/$folder" "$out/copy/build/$folder"
done
patch -d "$out/copy" -p1 < tests/cases/pair/hold_unit_perturbed.patch

(cd "$out/copy" && signoff sim signoff/sampler_iq.toml iq_match --corner tt --samples 0 -j 1 --out ../perturbed) \
	> "$out/perturbed.txt" || { echo "hold_unit_iq: the run failed, see $out/perturbed.txt" >&2; exit 1; }
python3 - "$out/perturbed/spec/iq_match/tt/post.log" <<'PYTHON'
import sys

figures = dict(line.split(" = ") for line in open(sys.argv[1]).read().splitlines() if " = " in line)
if "gain_match_pct" not in figures or "skew_ps" not in figures:
    sys.exit(f"hold_unit_iq: {sys.argv[1]} holds no gain match or skew")
print(f"one hold unit of channel i 0.13% large: gain match {float(figures['gain_match_pct']):.5f} %, "
      f"skew {float(figures['skew_ps']):.3f} ps")
PYTHON
