#!/usr/bin/env python3
"""The drawn core's extracted netlists with each device's parallel fingers as one multi-finger device, as the
schematic writes them (make extract; signoff/jabot.toml's `extracted` keys).

Magic's extraction (signoff extract signoff/core.toml, build/extracted/CELL.spice) writes one MOS a gate finger,
so the integrator's 7-finger folding sources become seven PSP instances, and the channel's transient evaluates
each of them at every Newton iteration: with the four blocks drawn the run cost 25 % more than the schematic's,
for the same time points and iterations (a 70-cycle run of the channel bench at tt, each view beside the other:
178 s against 143 s; with the fingers merged here, 130 s). Fingers in parallel (the same gate, bulk, model,
length, and the same two diffusion nets in either order) become one device: w the sum of their widths,
ng their count, and on each diffusion net the sum of the areas and perimeters the fingers have there, so the
kit's model (which takes as, ad, ps, pd as given once they are) sees the drawn junctions. Every other line
(capacitors, resistors, floating-net ties) passes unchanged. signoff checks that the result matches the
schematic and holds Magic's capacitance.

    python3 layout/merge_fingers.py build/extracted build/extracted/merged jb_integ jb_comp ...
Fails on a device line it cannot read, a size without its unit, or a missing input.
"""
import pathlib
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUM = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([munpf]?)$", re.I)


def value(text):
    m = NUM.match(text)
    if not m:
        raise ValueError(f"not a size: {text!r}")
    return float(m.group(1)) * UNITS[m.group(2).lower()]


def params(text):
    out = {}
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"not a parameter: {item!r}")
        k, v = item.split("=", 1)
        out[k.lower()] = v
    return out


def merge(lines):
    """The netlist's lines with parallel MOS fingers merged (the first finger's name, the order of first
    appearance kept)."""
    groups, out = {}, []
    for line in lines:
        m = MOS.match(line.strip())
        if not m:
            if re.match(r"^\s*X\S*\s+.*sg13_\w*mos", line, re.I):
                raise ValueError(f"a MOS line not read: {line.strip()!r}")
            out.append(("line", line))
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = params(rest)
        for k in ("w", "l", "ad", "as", "pd", "ps"):
            if k not in p:
                raise ValueError(f"{name}: no {k}")
        key = (frozenset((d, s)) if d != s else frozenset((d,)), g, b, model.lower(), value(p["l"]),
               p.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "l": p["l"],
                           "w": 0.0, "n": 0, "area": {}, "perim": {}, "pre": p.get("pre_layout")}
            out.append(("mos", key))
        grp = groups[key]
        grp["w"] += value(p["w"])
        grp["n"] += int(p.get("ng", "1"))
        for net, a, pe in ((d, "ad", "pd"), (s, "as", "ps")):
            grp["area"][net] = grp["area"].get(net, 0.0) + value(p[a])
            grp["perim"][net] = grp["perim"].get(net, 0.0) + value(p[pe])
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        g = groups[item]
        d, s = g["d"], g["s"]
        extra = f" pre_layout={g['pre']}" if g["pre"] is not None else ""
        text.append(f"{g['name']} {d} {g['g']} {s} {g['b']} {g['model']} "
                    f"ad={g['area'][d] * 1e12:.6g}p pd={g['perim'][d] * 1e6:.6g}u "
                    f"as={g['area'][s] * 1e12:.6g}p ps={g['perim'][s] * 1e6:.6g}u "
                    f"w={g['w'] * 1e6:.6g}u l={g['l']} ng={g['n']}{extra}")
    return text


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    src, dst = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    dst.mkdir(parents=True, exist_ok=True)
    for cell in argv[3:]:
        lines = (src / f"{cell}.spice").read_text().splitlines()
        merged = merge(lines)
        if not merged or not merged[0].startswith("*"):
            raise ValueError(f"{cell}: no header line")
        merged.insert(1, f"* parallel fingers merged by layout/merge_fingers.py (from {src / cell}.spice)")
        (dst / f"{cell}.spice").write_text("\n".join(merged) + "\n")
        before = sum(1 for x in lines if MOS.match(x.strip()))
        after = sum(1 for x in merged if MOS.match(x.strip()))
        print(f"merge_fingers: {cell}: {before} MOS fingers -> {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
