"""The clock-domain crossings of a synthesised netlist: every crossing's destination has two
flip-flops in series (the architecture page, "Clock domains and crossings": a structural rule
that no simulation can see).

    python3 benches/crossings.py NETLIST.json [TOP]

NETLIST.json is yosys's write_json of a flattened synthesis (synth -flatten). A flip-flop's
domain is the net on its clock pin (clk's rising and falling edges are one domain). A data
crossing is a flip-flop (the first stage) whose D or enable input depends, through gates only,
on a flip-flop of another domain. The rule for each first stage:
  - its D is that other domain's flip-flop output itself (no gate between, so that one bit
    crosses, registered at its source), and it has no enable;
  - its output goes to nothing but the D inputs of flip-flops of its own domain with no
    enable (the second stages): no gate, no port, no other use reads the first stage.
A reset crossing is a flip-flop whose asynchronous reset (or set) depends on a flip-flop of
another domain (rst_sync: rc_n to the div_clk domain's r1 and rst_d_n). Rule: a flip-flop of
that kind whose output is used other than by the D of another such flip-flop of its own domain
(the one that resets the domain) must have its D driven by the output of another such
flip-flop (two in series from the release).
The design's inputs (tdc_q, tdc_p, fs: timing rules, no synchroniser) are not flip-flops and
are not checked here.
Prints one line a crossing ("crossing SRC (domain) -> FIRST -> SECOND: ok" or "... VIOLATION:
why"), then `crossings = N` and `crossing_violations = V`; exits 1 when V > 0 or when the
netlist has no crossing at all (a wrong or empty netlist), 2 when it can't be read.
"""
import json
import sys


class NetlistError(RuntimeError):
    """The netlist could not be read or holds no such module."""


def _is_ff(cell):
    t = cell["type"]
    return t.startswith(("$_DFF", "$_SDFF", "$_DFFSR", "$_ALDFF", "$_DLATCH", "$dff", "$adff"))


def load(path, top=None):
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise NetlistError(f"can't read the netlist {path}: {e}") from None
    mods = data.get("modules") or {}
    if top is None:
        tops = [n for n, m in mods.items() if str(m.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError(f"{path}: no single top module ({sorted(mods)})")
        top = tops[0]
    if top not in mods:
        raise NetlistError(f"{path}: no module {top}")
    return mods[top]


def check(mod):
    """[(text, ok)] for every crossing of the module (a dict of yosys's JSON)."""
    cells = mod.get("cells", {})
    names = {}
    for name, net in mod.get("netnames", {}).items():
        bits = net["bits"]
        for i, b in enumerate(bits):
            label = f"{name}[{i}]" if len(bits) > 1 else name
            if isinstance(b, int) and (b not in names or (names[b].startswith("$") and not name.startswith("$"))):
                names[b] = label
    driver, sinks = {}, {}
    for cname, c in cells.items():
        dirs = c.get("port_directions", {})
        for port, bits in c["connections"].items():
            for b in bits:
                if not isinstance(b, int):
                    continue
                if dirs.get(port) == "output":
                    driver[b] = (cname, port)
                else:
                    sinks.setdefault(b, []).append((cname, port))
    port_bits = set()
    for pname, p in mod.get("ports", {}).items():
        if p["direction"] == "output":
            for b in p["bits"]:
                if isinstance(b, int):
                    port_bits.add(b)
    ffs = {n: c for n, c in cells.items() if _is_ff(c)}
    for n, c in ffs.items():
        if "C" not in c["connections"]:
            raise NetlistError(f"flip-flop {n} ({c['type']}) has no clock pin")

    def clk(n):
        return ffs[n]["connections"]["C"][0]

    def qbit(n):
        return ffs[n]["connections"]["Q"][0]

    def label(n):
        return names.get(qbit(n), n)

    def dom(n):
        return names.get(clk(n), str(clk(n)))

    def sources(bits):
        """The flip-flops that drive these bits through gates only."""
        out, seen, todo = set(), set(), [b for b in bits if isinstance(b, int)]
        while todo:
            b = todo.pop()
            if b in seen:
                continue
            seen.add(b)
            d = driver.get(b)
            if d is None:
                continue
            cname, _ = d
            if cname in ffs:
                out.add(cname)
            else:
                c = cells[cname]
                dirs = c.get("port_directions", {})
                for port, pbits in c["connections"].items():
                    if dirs.get(port) != "output":
                        todo.extend(x for x in pbits if isinstance(x, int))
        return out

    def pins(n, *ports):
        c = ffs[n]["connections"]
        return [b for p in ports for b in c.get(p, [])]

    def has_enable(n):
        e = ffs[n]["connections"].get("E")
        return e is not None and any(isinstance(b, int) for b in e)

    results = []
    # ---- data crossings ----
    for n in sorted(ffs):
        foreign = sorted(s for s in sources(pins(n, "D", "E")) if clk(s) != clk(n))
        if not foreign:
            continue
        why = []
        d = ffs[n]["connections"]["D"][0]
        src = driver.get(d, (None, None))[0]
        if not (src in ffs and clk(src) != clk(n)):
            why.append("its D is not another domain's flip-flop itself (gates between, or more than one source: "
                       + ", ".join(label(s) for s in foreign) + ")")
        if has_enable(n):
            why.append("it has an enable")
        seconds, other = [], []
        for cname, port in sinks.get(qbit(n), []):
            if cname in ffs and port == "D" and clk(cname) == clk(n) and not has_enable(cname):
                seconds.append(cname)
            else:
                other.append(f"{cname}.{port}" if cname not in ffs else f"{label(cname)}.{port}")
        if qbit(n) in port_bits:
            other.append("an output port")
        if not seconds:
            why.append("no second flip-flop takes its output")
        if other:
            why.append("its output is used by " + ", ".join(sorted(set(other))[:4])
                       + (" ..." if len(set(other)) > 4 else ""))
        srcs = ", ".join(f"{label(s)} ({dom(s)})" for s in foreign)
        text = (f"crossing {srcs} -> {label(n)} ({dom(n)}) -> "
                + (", ".join(label(s) for s in seconds) or "nothing"))
        results.append((text + (": ok" if not why else ": VIOLATION: " + "; ".join(why)), not why))
    # ---- reset crossings ----
    rst = {}
    for n in ffs:
        foreign = [s for s in sources(pins(n, "R", "S")) if clk(s) != clk(n)]
        if foreign:
            rst[n] = foreign
    for n in sorted(rst):
        users = [(c, p) for c, p in sinks.get(qbit(n), [])
                 if not (c in rst and p == "D" and clk(c) == clk(n))]
        if not users and qbit(n) not in port_bits:
            continue       # a first stage: only the next stage takes it
        d = ffs[n]["connections"]["D"][0]
        src = driver.get(d, (None, None))[0]
        ok = src in rst and clk(src) == clk(n)
        srcs = ", ".join(sorted(f"{label(s)} ({dom(s)})" for s in rst[n]))
        text = (f"reset crossing {srcs} -> " + (f"{label(src)} -> " if ok else "") + f"{label(n)} ({dom(n)})")
        results.append((text + (": ok" if ok else ": VIOLATION: the flip-flop that releases the domain's reset"
                                " is the first after the release (its D is not another such flip-flop)"), ok))
    return results


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__)
        return 2
    try:
        res = check(load(argv[1], argv[2] if len(argv) == 3 else None))
    except NetlistError as e:
        print(f"crossings: {e}")
        return 2
    for text, _ in res:
        print(text)
    bad = sum(1 for _, ok in res if not ok)
    print(f"crossings = {len(res)}")
    print(f"crossing_violations = {bad}")
    return 1 if (bad or not res) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
