#!/usr/bin/env python3
"""Which netlist every bench of a sign-off run simulated, read from its run folders' cells.spice.

signoff writes each run's cells into cells.spice, under a line '* CELL, extracted by the
project' or '* CELL, extracted by Magic'. For a configuration of kind models its table names
every row's netlist only as 'configured', so this reads the run folders instead. It fails when a
run folder has no cells.spice, when a cell there is not an extraction, or when a whole-circuit
bench (one whose cells hold the top) got any netlist of the top but the project's extraction.

    python3 tools/netlists.py build/signoff/kumosc [build/signoff/kumosc_skews ...]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

TOP = "kumosc"
HEADER = re.compile(r"^\* (\S+), extracted by (the project|Magic)$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)


def read(path):
    """{cell: source} of one cells.spice; a cell defined with no extraction line maps to None."""
    sources, defined = {}, []
    for line in path.read_text().splitlines():
        header = HEADER.match(line)
        if header:
            sources[header.group(1)] = header.group(2)
        subckt = SUBCKT.match(line)
        if subckt:
            defined.append(subckt.group(1))
    return {cell: sources.get(cell) for cell in defined}


def check(folder):
    """(lines to print, problems) for one configuration's output folder."""
    spec = folder / "spec"
    runs = sorted(path for path in spec.glob("*/*") if path.is_dir()) if spec.is_dir() else []
    if not runs:
        return [], [f"{folder}: no run folders under {spec}"]
    seen, problems = defaultdict(lambda: defaultdict(set)), []
    for run in runs:
        bench = run.parent.name
        cells_file = run / "cells.spice"
        if not cells_file.is_file():
            problems.append(f"{run}: there is no cells.spice")
            continue
        cells = read(cells_file)
        if not cells:
            # a command that reads no cell (the layout rules) gets an empty cells.spice
            if (run / "run.sp").is_file():
                problems.append(f"{cells_file}: no subcircuit")
            else:
                seen[bench]["no cell"].add("a command")
            continue
        for cell, source in cells.items():
            if source is None:
                problems.append(f"{cells_file}: {cell} is not an extraction")
            seen[bench][cell].add(source)
        # the model bench gets the blocks' own extractions beside the top's, for its fit
        if TOP in cells and cells[TOP] != "the project":
            problems.append(f"{cells_file}: the top is not the project's flat extraction")
    lines = []
    for bench, cells in sorted(seen.items()):
        what = ", ".join(f"{cell} ({' and '.join(sorted(str(s) for s in sources))})"
                         for cell, sources in sorted(cells.items()))
        lines.append(f"{folder.name} {bench}: {what}")
    return lines, problems


def main(argv):
    if not argv:
        sys.exit(__doc__)
    failed = False
    for name in argv:
        lines, problems = check(Path(name))
        for line in lines:
            print(line)
        for problem in problems:
            print("FAIL", problem)
        failed |= bool(problems)
    print("netlists:", "FAIL" if failed else "every bench simulated extracted netlists, "
          "the whole-circuit benches the top's flat extraction")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
