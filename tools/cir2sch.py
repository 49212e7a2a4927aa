#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a cell's device list (cells/NAME.cir)."""
import re
import sys
from pathlib import Path

KIT = {
    # model: (symbol, pin order, pin offsets)
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "D G S B", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "D G S B", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "npn13G2": ("sg13g2_pr/npn13G2.sym", "C B E S", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "rppd": ("sg13g2_pr/rppd.sym", "P M", [(0, -30), (0, 30)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", "c0 c1", [(0, -30), (0, 30)]),
}
DEFAULTS = {
    "sg13_hv_nmos": {"ng": "1", "m": "1"},
    "sg13_hv_pmos": {"ng": "1", "m": "1"},
    "npn13G2": {"Nx": "1", "selft": "0"},
    "rppd": {"b": "0", "m": "1", "body": "VSS"},
    "cap_cmim": {"m": "1"},
}
# the kit's npn13G2 symbol passes Nx only, and its self-heating default stalls at zero current
FORMAT = {
    "npn13G2": '"@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"',
}
HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"
COLUMN = 420
ROW = 160
PER_COLUMN = 8


class CellError(Exception):
    pass


def parse(text):
    ports, devices, notes, group = [], [], [], None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            group = line.lstrip("# ").strip()
            continue
        body, _, comment = line.partition(";")
        words = body.split()
        if words[0] == ".ports":
            ports = words[1:]
            continue
        if words[0] == ".note":
            notes.append(body[len(".note"):].strip())
            continue
        name, model = words[0], words[1]
        if model not in KIT:
            raise CellError(f"line {number}: unknown device {model}")
        pins = KIT[model][1].split()
        nets, params = words[2:2 + len(pins)], dict(DEFAULTS[model])
        if len(nets) != len(pins) or any("=" in net for net in nets):
            raise CellError(f"line {number}: {model} takes pins {' '.join(pins)}")
        for word in words[2 + len(pins):]:
            key, equals, value = word.partition("=")
            if not equals:
                raise CellError(f"line {number}: '{word}' is no key=value")
            params[key] = value
        devices.append({"name": name, "model": model, "nets": nets, "params": params,
                        "comment": comment.strip(), "group": group})
        group = None
    if not ports:
        raise CellError("no .ports line")
    return ports, devices, notes


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def schematic(cell, ports, devices, notes):
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    out.append(f"T {{{cell}: typed out by tools/cir2sch.py from cells/{cell}.cir}} 0 -260 0 0 0.4 0.4 {{}}\n")
    for index, note in enumerate(notes):
        out.append(f"T {{{escape(note)}}} 0 {-220 + 30 * index} 0 0 0.25 0.25 {{}}\n")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} {-200} {index * 40} 0 0 {{name=p{index} lab={port}}}\n")
    label = 0
    for index, device in enumerate(devices):
        x = (index // PER_COLUMN) * COLUMN + 100
        y = (index % PER_COLUMN) * ROW + 40 + 30 * len(notes)
        symbol, pins, offsets = KIT[device["model"]]
        params = " ".join(f"{k}={v}" for k, v in device["params"].items())
        if device["model"] in FORMAT:
            params += f" format={FORMAT[device['model']]}"
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={device['name']} model={device['model']} "
                   f"spiceprefix=X {params}}}\n")
        for net, (dx, dy) in zip(device["nets"], offsets):
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx >= 0 else 1} "
                       f"{{name=l{label} sig_type=std_logic lab={net}}}\n")
        text = device["comment"]
        if device["group"]:
            out.append(f"T {{{escape(device['group'])}}} {x - 40} {y - 60} 0 0 0.25 0.25 {{}}\n")
        if text:
            out.append(f"T {{{escape(text)}}} {x + 60} {y - 20} 0 0 0.18 0.18 {{}}\n")
    return "".join(out)


def symbol(cell, ports):
    height = 20 * len(ports) + 20
    out = [HEADER, "G {}\n", f'K {{type=subcircuit\nformat="@name @pinlist @symname"\n'
           f'template="name=x1"\n}}\n', "V {}\nS {}\nE {}\n"]
    out.append(f"B 4 -100 -20 100 {height - 20} {{}}\n")
    for index, port in enumerate(ports):
        y = index * 20
        out.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={port} dir=inout}}\n")
        out.append(f"L 4 -120 {y} -100 {y} {{}}\n")
        out.append(f"T {{{port}}} -95 {y - 6} 0 0 0.2 0.2 {{}}\n")
    out.append(f"T {{@symname}} -60 {height - 10} 0 0 0.25 0.25 {{}}\n")
    out.append("T {@name} -60 -40 0 0 0.25 0.25 {}\n")
    return "".join(out)


def views(source):
    cell = source.stem
    try:
        ports, devices, notes = parse(source.read_text())
    except CellError as error:
        sys.exit(f"{source}: {error}")
    return {f"{cell}.sch": schematic(cell, ports, devices, notes), f"{cell}.sym": symbol(cell, ports)}


def main(argv):
    # --check compares the committed schematics with their device lists
    if len(argv) >= 3 and argv[1] == "--check":
        stale = [name for source in argv[2:] for name, text in views(Path(source)).items()
                 if not (Path("xschem") / name).is_file() or (Path("xschem") / name).read_text() != text]
        if stale:
            sys.exit("schematics out of date with cells/*.cir: " + " ".join(stale))
        return
    if len(argv) != 3:
        sys.exit("usage: cir2sch.py cells/NAME.cir OUTDIR | --check cells/NAME.cir ...")
    source, outdir = Path(argv[1]), Path(argv[2])
    outdir.mkdir(parents=True, exist_ok=True)
    for name, text in views(source).items():
        (outdir / name).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
