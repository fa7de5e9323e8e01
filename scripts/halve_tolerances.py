"""Copy of a deck with every tolerance of its option line and the largest step
of its tran line halved, and optionally a later stop time."""
import argparse
import re
import sys

NAMES = {"reltol", "abstol", "vntol", "trtol"}


def halved(text):
    match = re.fullmatch(r"([0-9.]+)(e-?[0-9]+)?([a-z]*)", text)
    if not match:
        sys.exit(f"halve_tolerances: cannot halve {text!r}")
    return f"{float(match[1] + (match[2] or '')) / 2:g}{match[3]}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--stop", help="new stop time of the tran line, for a longer record")
    args = parser.parse_args()

    lines = open(args.source).read().splitlines()
    options = [k for k, line in enumerate(lines) if line.startswith("option ")]
    trans = [k for k, line in enumerate(lines) if re.fullmatch(r"tran \S+ \S+ 0 \S+", line)]
    if len(options) != 1 or len(trans) != 1:
        sys.exit(f"halve_tolerances: {args.source} needs one option line and one tran line with a largest step")

    words = lines[options[0]].split()
    found = set()
    for k, word in enumerate(words[1:], 1):
        name, _, value = word.partition("=")
        if name in NAMES:
            words[k] = f"{name}={halved(value)}"
            found.add(name)
    if found != NAMES:
        sys.exit(f"halve_tolerances: the option line sets no {' '.join(sorted(NAMES - found))}")
    lines[options[0]] = " ".join(words)

    words = lines[trans[0]].split()
    words[1], words[4] = halved(words[1]), halved(words[4])
    if args.stop:
        words[2] = args.stop
    lines[trans[0]] = " ".join(words)
    open(args.target, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
