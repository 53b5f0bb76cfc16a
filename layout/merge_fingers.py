"""Merge the extracted osc_core's MOSFET fingers into one instance a group, for simulation.

signoff's extraction (`signoff extract signoff/osc_core.toml osc_core`, Magic) writes one
transistor a finger: 433 for the schematic's 32 instances, which costs the benches about five
times the schematic's CPU. Fingers that share model, gate, bulk, w, l, every other parameter
and the same drain/source pair (in either order) are one device drawn in pieces; they are
written here as one instance with m = N:
  - m = N, not w = N w with ng = N: the kit's card scales the outer gate fringe as 2e-16 / ng
    (cfrw), so a wide many-finger device is another device (it read the core's top band
    114 MHz high at tt);
  - w and l are one finger's; the kit's wrapper (sg13g2_moslv_mod.lib) hands as, ad, ps and
    pd to the model with mult = m, which scales them, so each is the group's junction area
    (or perimeter) on that node over N: the group's sum, spread over its N units;
  - a finger extracted with as = 0 (the varactors' shared vtune diffusion lies on one finger)
    has all four values recomputed from w by that wrapper (as at or below 1e-50), so the same
    is done here before the sums, for one finger (ng = 1): w z1 and 2 (w + z1), z1 = 0.34 um;
  - every other line (cap_cmim, rhigh, wiring capacitors, floating-net resistors) is copied
    as it stands.
The merged netlist is written from the current drawing's extraction at every `make extract`
(after `make layout`) and never committed.

Usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys

Z1 = 0.34e-6          # the kit wrapper's end diffusion length (sg13g2_moslv_mod.lib)
WMIN = 0.15e-6
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
JUNCTION = ("as", "ad", "ps", "pd")


def value(text):
    """A SPICE number with an optional scale letter ('0.38p', '2u', '1e-15')."""
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def parse_mos(line):
    """(name, d, g, s, b, model, params) of an X line on an sg13_lv MOS card, else None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith("sg13_lv_"):
        return None
    params = {}
    for w in words[6:]:
        if "=" not in w:
            raise ValueError(f"unparsed MOSFET line: {line!r}")
        k, v = w.split("=", 1)
        params[k.lower()] = v
    for k in ("w", "l"):
        if k not in params:
            raise ValueError(f"a MOSFET line with no {k}: {line!r}")
        value(params[k])
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def junctions(params):
    """The finger's as, ad, ps, pd in m and m2, as the kit's wrapper would use them."""
    if int(float(params.get("ng", "1"))) != 1:
        raise ValueError("a finger with ng > 1: this merge takes one finger a line")
    if value(params.get("as", "0")) <= 1e-50:
        w = max(value(params["w"]), WMIN)
        return {"as": w * Z1, "ad": w * Z1, "ps": 2 * (w + Z1), "pd": 2 * (w + Z1)}
    return {k: value(params.get(k, "0")) for k in JUNCTION}


def merge(text):
    """The extracted netlist with its MOSFET fingers merged; returns (text, fingers, groups)."""
    groups, order, out = {}, [], []
    fingers = 0
    for line in text.splitlines():
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        fingers += 1
        name, d, g, s, b, model, params = mos
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        key = (model, g, b, frozenset((d, s)), rest)
        j = junctions(params)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "params": dict(rest), "n": 0, "area": {}, "perim": {}}
            order.append(key)
            out.append(key)           # placeholder: the group is written where it first stood
        grp = groups[key]
        grp["n"] += 1
        for node, a, p in ((d, j["ad"], j["pd"]), (s, j["as"], j["ps"])):
            grp["area"][node] = grp["area"].get(node, 0.0) + a
            grp["perim"][node] = grp["perim"].get(node, 0.0) + p
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        grp = groups[item]
        n, d, s = grp["n"], grp["d"], grp["s"]
        if d == s:      # drain and source on one net: its total shared by the two terminals
            ad = as_ = grp["area"][d] / 2 / n
            pd = ps = grp["perim"][d] / 2 / n
        else:
            ad, pd = grp["area"][d] / n, grp["perim"][d] / n
            as_, ps = grp["area"][s] / n, grp["perim"][s] / n
        extra = " ".join(f"{k}={v}" for k, v in grp["params"].items() if k != "m")
        if "m" in grp["params"]:
            raise ValueError(f"a finger with m already set: {grp['name']}")
        lines.append(f"{grp['name']} {d} {grp['g']} {s} {grp['b']} {grp['model']} "
                     f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} {extra} m={n}")
    return "\n".join(lines) + "\n", fingers, len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    src = open(argv[1]).read()
    if ".subckt osc_core" not in src.lower():
        sys.exit(f"merge_fingers: {argv[1]} holds no .subckt osc_core")
    text, fingers, groups = merge(src)
    if fingers == 0:
        sys.exit(f"merge_fingers: no sg13_lv MOSFET in {argv[1]}")
    header = (f"* generated by layout/merge_fingers.py from {argv[1]}: {fingers} MOSFET fingers "
              f"merged into {groups} instances with m; do not edit, never committed\n")
    open(argv[2], "w").write(header + text)
    print(f"merge_fingers: {fingers} fingers -> {groups} instances: {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
