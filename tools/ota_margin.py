#!/usr/bin/env python3
"""Smallest VDS above VDSsat over each OTA's input pair and load, from the stability bench's operating point."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# ngspice's show prints at most this many characters of a device name
SHOWN = 21


class MarginError(Exception):
    pass


def ota_devices(netlist):
    """Return [(device, model)] for every MOS of kumosc_ota in a netlist and for its pair and load.

    The pair is every PMOS with its gate on INP or INN between TAIL and X or Y, the load
    every NMOS with its gate on Y between VSS and X or Y. Names are matched without case,
    because the extracted netlist writes inner nets in lower case.
    """
    lines = netlist.splitlines()
    start = next((k for k, line in enumerate(lines)
                  if re.match(r"\.subckt\s+kumosc_ota\s", line, re.I)), None)
    if start is None:
        raise MarginError("no kumosc_ota subcircuit in the netlist")

    # join continuation lines
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\.ends", line, re.I):
            break
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            body.append(line)

    every, found, count = [], [], {"pair": 0, "load": 0}
    for line in body:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        drain, gate, source, _, model = (word.upper() for word in words[1:6])
        if model in ("SG13_HV_PMOS", "SG13_HV_NMOS"):
            every.append((words[0].lower(), model.lower()))
        ends = {drain, source}
        if model == "SG13_HV_PMOS" and gate in ("INP", "INN") and "TAIL" in ends and ends & {"X", "Y"}:
            role = "pair"
        elif model == "SG13_HV_NMOS" and gate == "Y" and "VSS" in ends and ends & {"X", "Y"}:
            role = "load"
        else:
            continue
        found.append((words[0].lower(), model.lower()))
        count[role] += 1
    for role, number in count.items():
        if number < 2:
            raise MarginError(f"kumosc_ota has fewer than two {role} devices in the netlist")
    return every, found


def shown_values(log):
    """Return {shown device name: {parameter: value}} from ngspice's `show` tables in a log."""
    values, names = {}, []
    for line in log.splitlines():
        words = line.split()
        if not words:
            names = []
        elif words[0] == "device":
            names = words[1:]
            for name in names:
                values.setdefault(name, {})
        elif names and words[0] in ("vds", "vdss") and len(words) == len(names) + 1:
            for name, word in zip(names, words[1:]):
                # resistors print question marks for MOS parameters
                try:
                    values[name][words[0]] = float(word)
                except ValueError:
                    pass
    return values


def margins(netlist, log, instances):
    every, devices = ota_devices(netlist)
    shown = shown_values(log)
    result = {}
    for instance, label in instances:
        worst = math.inf
        for device, model in devices:
            full = f"n.{instance}.{device}.n{model}"
            key = full[:SHOWN]
            if any(other != device and f"n.{instance}.{other}.n{kind}"[:SHOWN] == key for other, kind in every):
                raise MarginError(f"{full}: its name as ngspice shows it is not unique")
            point = shown.get(key)
            if point is None or "vds" not in point or "vdss" not in point:
                raise MarginError(f"{full}: no vds and vdss in the operating point")
            vds, vdss = point["vds"], point["vdss"]
            if not (math.isfinite(vds) and math.isfinite(vdss)) or vdss <= 0:
                raise MarginError(f"{full}: vds {vds}, vdss {vdss}")
            # Magic may swap drain and source, so take the size of VDS
            worst = min(worst, abs(vds) - vdss)
        result[label] = worst
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("instances", nargs="+", help="INSTANCE=LABEL, such as xota1=constant")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    instances = [tuple(item.lower().split("=", 1)) for item in args.instances]
    folder = Path(args.dir)
    try:
        if any(len(pair) != 2 for pair in instances):
            raise MarginError("instances are given as INSTANCE=LABEL")
        netlist = (folder / "cells.spice").read_text()
        log = (folder / "run.log").read_text()
        result = margins(netlist, log, instances)
    except (OSError, MarginError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for label, value in result.items():
        print(f"ota_margin_{label}_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
