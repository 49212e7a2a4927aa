#!/usr/bin/env python3
"""Magic's extraction of a cell, made to simulate as its schematic: npn13G2 self-heating off, shorted dummies out."""

import argparse
import re
import sys
from pathlib import Path

# terminals of each kit device as signoff writes them
TERMINALS = {"npn13g2": 4, "sg13_hv_pmos": 4, "sg13_hv_nmos": 4, "rppd": 3, "cap_cmim": 2}


def convert(text):
    lines, dropped, cooled = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        model = next((word for word in words[1:] if word.lower() in TERMINALS), None)
        if line[:1] in "Xx" and model:
            nodes = words[1:1 + TERMINALS[model.lower()]]
            # A device with every terminal on one net does nothing but cost time, as LVS
            # treats it too.
            if len(set(nodes)) == 1:
                dropped += 1
                continue
            # The schematics switch self-heating off, which signoff does not carry over.
            if model.lower() == "npn13g2" and not re.search(r"\bselft=", line):
                line += " selft=0"
                cooled += 1
        lines.append(line)
    return "\n".join(lines) + "\n", dropped, cooled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    text, dropped, cooled = convert(args.source.read_text())
    if not cooled:
        sys.exit(f"pex: no npn13G2 in {args.source}")
    args.target.write_text(text)
    print(f"pex: {args.target}: {dropped} shorted dummies dropped, self-heating off in {cooled} npn13G2")


if __name__ == "__main__":
    main()
