#!/usr/bin/env python3
"""Magic's extraction of a cell, made to simulate as its schematic and reduced as LVS reduces it.

Four steps, in order:
1. Shorted dummies out: a device with every terminal on one net does nothing but cost time.
2. npn13G2 self-heating off (selft=0), as in the schematics; signoff does not carry it over.
3. Series rppd strips merged in pairs: in a chain of strips whose inner nets join only two
   strips (and wire capacitors), each two neighbours become one rppd of the summed length, and
   the wire capacitors of the net between them move to the nearer end. Pairs keep the chain's
   capacitance distributed along it: whole chains merged into one rppd put half of iconst's R2
   body capacitance on VA and slowed the cold bias start-up from 38.3 to 47.6 us, pairs give
   38.4 us. The contact heads inside a pair are dropped with its inner net (0.03 to 0.2% of a
   resistor); LVS compares the summed length too.
4. Parallel MOS units merged: units of one size on the same four nets become one instance
   with m, and the mean of their junction areas and perimeters, so the total junction
   capacitance stays. The kit scales a MOS's threshold and mobility mismatch with m, so m
   units draw as N separate ones do; its width and length mismatch is drawn once for all m.
   npn13G2 units stay apart: the kit draws each one's area mismatch whatever its m.

Only Magic's own names (net_...) are merged away; a labelled net is kept for probes.
"""

import argparse
import re
import sys
from pathlib import Path

# strips that one merged rppd may hold (step 3)
PIECE = 2

# terminals of each kit device as signoff writes them
TERMINALS = {"npn13g2": 4, "sg13_hv_pmos": 4, "sg13_hv_nmos": 4, "rppd": 3, "cap_cmim": 2}
MOS = ("sg13_hv_pmos", "sg13_hv_nmos")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number with its scale suffix, as ngspice reads it."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"pex: not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def device(line):
    """(model, nets, params) of a kit device line, or None for any other line."""
    if line[:1] not in "Xx":
        return None
    words = line.split()
    model = next((word for word in words[1:] if word.lower() in TERMINALS), None)
    if not model:
        return None
    at = words.index(model)
    if at - 1 != TERMINALS[model.lower()]:
        raise ValueError(f"pex: {TERMINALS[model.lower()]} terminals expected: {line}")
    params = {}
    for word in words[at + 1:]:
        if "=" not in word:
            raise ValueError(f"pex: unparsed parameter {word!r}: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return model, words[1:at], params


def write(name, model, nets, params):
    return " ".join([name, *nets, model] + [f"{key}={value}" for key, value in params.items()])


def convert(text):
    """Steps 1 and 2: shorted dummies out, self-heating off."""
    lines, dropped, cooled = [], 0, 0
    for line in text.splitlines():
        found = device(line)
        if found:
            model, nets, params = found
            if len(set(nets)) == 1:
                dropped += 1
                continue
            if model.lower() == "npn13g2" and "selft" not in params:
                line += " selft=0"
                cooled += 1
        lines.append(line)
    return "\n".join(lines) + "\n", dropped, cooled


def ports_of(text):
    match = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I)
    return set(match.group(1).split()) if match else set()


def merge_series(text, most=None):
    """Step 3: chains of rppd strips become rppd of at most `most` strips each (all in one when
    None), in pieces of near-equal size. Returns (text, strips merged away)."""
    lines = text.splitlines()
    ports = ports_of(text)
    strips = {}                      # line index -> (name, model, nets, params)
    ends = {}                        # net -> strips with an end on it
    other = set()                    # nets that any other device or a strip's body touches
    for index, line in enumerate(lines):
        found = device(line)
        if found and found[0].lower() == "rppd":
            model, nets, params = found
            strips[index] = (line.split()[0], model, nets, params)
            for net in nets[:2]:
                ends.setdefault(net, []).append(index)
            other.add(nets[2])
        elif found:
            other.update(found[1])
        elif line[:1] in "Rr" and not line.lower().startswith("rfloat"):
            other.update(line.split()[1:3])

    def same_kind(a, b):
        pa = {k: v for k, v in strips[a][3].items() if k != "l"}
        pb = {k: v for k, v in strips[b][3].items() if k != "l"}
        return pa == pb and strips[a][2][2] == strips[b][2][2]

    inner = {net for net, on in ends.items()
             if len(on) == 2 and on[0] != on[1] and net not in ports and net not in other
             and net.startswith("net_") and same_kind(*on)}

    seen, chains = set(), []
    for start in strips:
        if start in seen:
            continue
        seen.add(start)
        chain = [start]
        for side in (0, 1):
            here, net = start, strips[start][2][side]
            while net in inner:
                there = next(i for i in ends[net] if i != here)
                if there in seen:
                    break
                seen.add(there)
                chain.insert(0, there) if side == 0 else chain.append(there)
                a, b = strips[there][2][:2]
                net, here = (b if a == net else a), there
        pieces = -(-len(chain) // most) if most else 1
        for k in range(pieces):
            piece = chain[len(chain) * k // pieces:len(chain) * (k + 1) // pieces]
            if len(piece) > 1:
                chains.append(piece)

    moved, replace, gone = {}, {}, set()
    for chain in chains:
        first, second = strips[chain[0]][2][:2], strips[chain[1]][2][:2]
        nets = [first[0] if first[1] in second else first[1]]
        for index in chain:
            a, b = strips[index][2][:2]
            nets.append(b if a == nets[-1] else a)
        for k, net in enumerate(nets[1:-1], start=1):
            moved[net] = nets[0] if 2 * k <= len(chain) else nets[-1]
        name, model, strip_nets, params = strips[chain[0]]
        params = dict(params)
        length = sum(number(strips[index][3]["l"]) for index in chain)
        params["l"] = f"{length * 1e6:.6g}u"
        replace[chain[0]] = write(name, model, [nets[0], nets[-1], strip_nets[2]], params)
        gone.update(chain[1:])

    out = []
    for index, line in enumerate(lines):
        if index in gone:
            continue
        if index in replace:
            out.append(replace[index])
            continue
        words = line.split()
        if line[:1] in "Cc" and len(words) >= 4:
            a, b = moved.get(words[1], words[1]), moved.get(words[2], words[2])
            if a == b:
                continue
            line = " ".join([words[0], a, b] + words[3:])
        elif line.lower().startswith("rfloat") and words[1] in moved:
            continue
        out.append(line)
    return "\n".join(out) + "\n", len(gone)


def merge_parallel(text):
    """Step 4: MOS units of one size on the same nets become one instance with m."""
    lines = text.splitlines()
    groups = {}
    for index, line in enumerate(lines):
        found = device(line)
        if not found or found[0].lower() not in MOS or "m" in found[2]:
            continue
        model, (drain, gate, source, bulk), params = found
        params = dict(params)
        if source < drain:               # one orientation, so swapped units join too
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as"), params.get("ad")
            params["pd"], params["ps"] = params.get("ps"), params.get("pd")
        size = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        groups.setdefault((model.lower(), drain, gate, source, bulk, size), []).append(
            (index, model, params))

    replace, gone = {}, set()
    for (_, drain, gate, source, bulk, _), units in groups.items():
        if len(units) < 2:
            continue
        index, model, params = units[0]
        params = dict(params)
        for key in JUNCTION:
            values = [number(unit[2][key]) for unit in units if unit[2].get(key) is not None]
            if len(values) not in (0, len(units)):
                raise ValueError(f"pex: {key} on some units only: {lines[index]}")
            if values:
                params[key] = f"{sum(values) / len(values):.6g}"
            else:
                params.pop(key, None)
        params["m"] = str(len(units))
        replace[index] = write(lines[index].split()[0], model, [drain, gate, source, bulk], params)
        gone.update(unit[0] for unit in units[1:])
    out = [replace.get(i, line) for i, line in enumerate(lines) if i not in gone]
    return "\n".join(out) + "\n", len(gone)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text, dropped, cooled = convert(args.source.read_text())
        if not cooled:
            sys.exit(f"pex: no npn13G2 in {args.source}")
        text, strips = merge_series(text, PIECE)
        text, units = merge_parallel(text)
    except ValueError as error:
        sys.exit(str(error))
    args.target.write_text(text)
    print(f"pex: {args.target}: {dropped} shorted dummies dropped, self-heating off in {cooled} "
          f"npn13G2, {strips} series rppd strips and {units} parallel MOS units merged")


if __name__ == "__main__":
    main()
