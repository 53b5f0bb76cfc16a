"""The clock-domain crossings of a synthesised netlist: every crossing's destination has two
flip-flops in series, and every bus that crosses is a Gray code or a handshake's (the
architecture page, "Clock domains and crossings": structural rules that no simulation of the
design can see).

    python3 benches/crossings.py NETLIST.json [TOP]

NETLIST.json is yosys's write_json of a flattened synthesis (synth -flatten). A flip-flop's
domain is the net on its clock pin (clk's rising and falling edges are one domain). A data
crossing is a flip-flop (the first stage) whose D or enable input depends, through gates only,
on a flip-flop of another domain. The rule for each first stage:
  - its D is that other domain's flip-flop output itself (no gate between, so that one bit
    crosses, registered at its source), and it has no enable;
  - its output goes to nothing but the D inputs of flip-flops of its own domain with no
    enable (the second stages): no gate, no port, no other use reads the first stage.
A first stage with an enable is a capture, which passes only as a handshake's: its D is the
other domain's flip-flop itself, its enable comes from its own domain's flip-flops with a
synchronised flag among them (the second stage of a one-bit crossing that passes, or a
flip-flop that takes one of those itself, as a third stage that compares), and its source
register has an enable of its own (held between loads; that the load waits for the
acknowledge is not checked).
Buses: the first stages are grouped by their register's name and by their source register's
name (u_bs.gs1[0..12] with u_bs.dgray_r[0..11] and u_bs.dcnt_r[12], which yosys merged with
the Gray copy's top bit); a group of more than one source bit is a bus. A synchronised bus must
be a Gray code: the flip-flops of the source's clock that feed it are simulated from their
reset values (every other input, a port or another domain's flip-flop, a random bit from a fixed
seed each cycle; 2 * 2^width + 64 cycles, at most 32768), and it fails when two of its bits
change in one cycle, or when it never changes (nothing to judge). A captured bus passes when
every capture is a handshake's. Bits of one bus under unrelated names are not grouped.
An output port bit made by gates from flip-flops of two domains fails (the pin must come from
one domain).
A reset crossing is a flip-flop whose asynchronous reset (or set) depends on a flip-flop of
another domain (rst_sync: rc_n to the div_clk domain's r1 and rst_d_n; lock_detect: osc_ok to
os1 and os2). Rule: a flip-flop of that kind whose output is used other than by the D of another
such flip-flop of its own domain (the one that resets the domain) must have its D driven by the
output of another such flip-flop (two in series from the release).
The design's inputs (tdc_q, tdc_p, fs: timing rules, no synchroniser) are not flip-flops and
are not checked here.
Prints one line a crossing ("crossing SRC (domain) -> FIRST -> SECOND: ok" or "... VIOLATION:
why"), a capture, a bus and a reset crossing, then `crossings = N` (the lines) and
`crossing_violations = V`; exits 1 when V > 0 or when the netlist has no crossing at all (a
wrong or empty netlist), 2 when it can't be read or holds a cell that the bus rule must
simulate and can't.
"""
import json
import random
import re
import sys


# yosys's internal flip-flops that the bus check simulates: $_DFF_<clock>[<reset><value>]_ and
# $_DFFE_<clock>[<reset><value>]<enable>_, each letter a polarity (P or N)
FF_TYPE = re.compile(r"^\$_(DFFE?)_([PN])((?:[PN][01])?)([PN]?)_$")
# yosys's internal gates (the pins in their order)
GATES = {
    "$_BUF_": lambda A: A, "$_NOT_": lambda A: 1 - A,
    "$_AND_": lambda A, B: A & B, "$_NAND_": lambda A, B: 1 - (A & B),
    "$_OR_": lambda A, B: A | B, "$_NOR_": lambda A, B: 1 - (A | B),
    "$_XOR_": lambda A, B: A ^ B, "$_XNOR_": lambda A, B: 1 - (A ^ B),
    "$_ANDNOT_": lambda A, B: A & (1 - B), "$_ORNOT_": lambda A, B: A | (1 - B),
    "$_MUX_": lambda A, B, S: B if S else A, "$_NMUX_": lambda A, B, S: 1 - (B if S else A),
    "$_AOI3_": lambda A, B, C: 1 - ((A & B) | C), "$_OAI3_": lambda A, B, C: 1 - ((A | B) & C),
    "$_AOI4_": lambda A, B, C, D: 1 - ((A & B) | (C & D)),
    "$_OAI4_": lambda A, B, C, D: 1 - ((A | B) & (C | D)),
}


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
    # a bit's name: one of its nets' names, whatever the netlist's order: a name of the design's
    # own (not yosys's $...) first, then the one highest in the hierarchy (fewest dots), then not
    # a port's, then the first in the order of the text
    names, rank = {}, {}
    ports = mod.get("ports", {})
    for name, net in mod.get("netnames", {}).items():
        bits = net["bits"]
        for i, b in enumerate(bits):
            label = f"{name}[{i}]" if len(bits) > 1 else name
            key = (name.startswith("$"), name.count("."), name in ports, name, i)
            if isinstance(b, int) and (b not in rank or key < rank[b]):
                names[b], rank[b] = label, key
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

    def gray(bus):
        """(ok, text): simulate the logic of the bus's source register (the flip-flops of its
        clock that feed it, from their reset values; every other input, a port or another
        domain's flip-flop, a seeded random bit each cycle) and count the bits of the bus that
        change in each cycle of its clock."""
        ck = clk(bus[0])
        cone, todo = set(bus), list(bus)
        while todo:
            for x in sources(pins(todo.pop(), "D", "E")):
                if clk(x) == ck and x not in cone:
                    cone.add(x)
                    todo.append(x)
        kinds = {}
        for x in cone:
            m = FF_TYPE.match(ffs[x]["type"])
            if not m:
                raise NetlistError(f"can't simulate flip-flop {x} of type {ffs[x]['type']}")
            kinds[x] = m
        state = {x: int(kinds[x].group(3)[1]) if kinds[x].group(3) else 0 for x in cone}
        rnd = random.Random(1)
        width = len(bus)
        cycles = min(2 * 2 ** width + 64, 1 << 15)

        def value(b, memo):
            if b in ("0", "x", "z"):
                return 0
            if b == "1":
                return 1
            if b in memo:
                return memo[b]
            d = driver.get(b)
            if d is not None and d[0] in cone and d[1] == "Q":
                v = state[d[0]]
            elif d is None or d[0] in ffs:
                v = rnd.getrandbits(1)          # a port, another domain, an undriven net
            else:
                c = cells[d[0]]
                f = GATES.get(c["type"])
                if f is None:
                    raise NetlistError(f"can't simulate cell {d[0]} of type {c['type']}")
                v = f(*(value(c["connections"][pin][0], memo) for pin in f.__code__.co_varnames[:f.__code__.co_argcount]))
            memo[b] = v
            return v

        def step(edge, memo):
            nxt = {}
            for x in cone:
                if kinds[x].group(2) != edge:
                    continue
                conn = ffs[x]["connections"]
                if kinds[x].group(1) == "DFFE":
                    pol = kinds[x].group(4)
                    if value(conn["E"][0], memo) != (1 if pol == "P" else 0):
                        continue
                nxt[x] = value(conn["D"][0], memo)
            state.update(nxt)

        changed, worst = 0, None
        for cycle in range(cycles):
            before = [state[x] for x in bus]
            step("P", {})
            step("N", {})
            after = [state[x] for x in bus]
            n = sum(a != b for a, b in zip(before, after))
            if n:
                changed += 1
            if n > 1 and worst is None:
                worst = (cycle, before, after, n)
        if worst is not None:
            cycle, before, after, n = worst
            return False, (f"not Gray: {n} bits changed at once in cycle {cycle} of its source's logic "
                           f"({''.join(map(str, reversed(before)))} -> {''.join(map(str, reversed(after)))}, "
                           "the first bit named on the right), and no handshake qualifies it")
        if not changed:
            return False, f"can't judge: the source never changed in {cycles} cycles of its logic"
        return True, f"Gray (one bit a cycle in {cycles} cycles of its source's logic, {changed} changes)"

    results = []
    # ---- data crossings: each first stage, one bit at a time ----
    syncs, captures = [], []          # (first stage, its source flip-flop or None, why)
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
            src = None
        if has_enable(n):
            # a capture: judged below, as a handshake (its enable a synchronised flag)
            captures.append((n, src, why, foreign))
            continue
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
        syncs.append((n, src, why, seconds))

    # ---- buses: the first stages grouped by their own register's name and by their source's ----
    def base(n):
        return re.sub(r"\[\d+\]$", "", label(n))

    def bit_key(n):
        m = re.match(r"^(.*)\[(\d+)\]$", label(n))
        return (m.group(1), int(m.group(2))) if m else (label(n), -1)

    def groups(recs):
        parent = {}

        def find(k):
            while parent.setdefault(k, k) != k:
                k = parent[k]
            return k
        for r in recs:
            keys = [("d", base(r[0]))] + ([("s", base(r[1]))] if r[1] else [])
            for k in keys[1:]:
                parent[find(k)] = find(keys[0])
        out = {}
        for r in recs:
            out.setdefault(find(("d", base(r[0]))), []).append(r)
        return sorted(out.values(), key=lambda g: base(g[0][0]))

    # synchronised flags: the second stages of one-bit crossings that pass, and any flip-flop of
    # that domain whose D is one of those flip-flops itself (a third stage that compares)
    synced = set()
    for g in groups(syncs):
        if len({r[1] for r in g}) == 1 and all(not r[2] for r in g):
            for r in g:
                synced.update(r[3])
    grew = True
    while grew:
        grew = False
        for n in ffs:
            src = driver.get(ffs[n]["connections"]["D"][0], (None, None))[0]
            if n not in synced and src in synced and clk(src) == clk(n):
                synced.add(n)
                grew = True

    # a capture (a first stage with an enable): a handshake's, when its enable comes from its own
    # domain's flip-flops, a synchronised flag among them, and its source register is held
    # (has an enable of its own: loaded only when the handshake allows)
    capture_ok = {}
    for n, src, why, foreign in captures:
        why = list(why)
        en = sources(pins(n, "E"))
        if any(clk(s) != clk(n) for s in en):
            why.append("its enable comes from another domain")
        elif not en & synced:
            why.append("it has an enable that no synchronised flag drives (not a handshake)")
        if src is not None and not has_enable(src):
            why.append(f"its source {label(src)} is not held (no enable): a handshake's bus must be")
        flag = ", ".join(sorted(label(s) for s in en & synced)) or "none"
        srcs = ", ".join(f"{label(s)} ({dom(s)})" for s in foreign)
        text = f"capture {srcs} -> {label(n)} ({dom(n)}), enabled by the synchronised {flag}"
        results.append((text + (": ok" if not why else ": VIOLATION: " + "; ".join(why)), not why))
        capture_ok[n] = not why

    def bus_text(g, srcs):
        return (f"bus {' '.join(sorted({base(r[0]) for r in g}))} ({dom(g[0][0])}, {len(srcs)} bits) from "
                + " ".join(sorted({base(x) for x in srcs})) + f" ({dom(srcs[0])})")

    # a synchronised bus must be a Gray code: its source register's logic, simulated, changes
    # one bit at a time
    for g in groups(syncs):
        srcs = sorted({r[1] for r in g if r[1]}, key=bit_key)
        if len(srcs) <= 1:
            continue
        if len({clk(x) for x in srcs}) > 1:
            ok, verdict = False, "its bits come from more than one clock"
        else:
            ok, verdict = gray(srcs)
        results.append((bus_text(g, srcs) + (f": {verdict}: ok" if ok else f": VIOLATION: {verdict}"), ok))
    # a captured bus is a handshake's when every bit's capture is (above)
    for g in groups([c[:3] for c in captures]):
        srcs = sorted({r[1] for r in g if r[1]}, key=bit_key)
        if len(srcs) <= 1:
            continue
        ok = all(capture_ok[r[0]] for r in g)
        results.append((bus_text(g, srcs) + (": handshake (captured on a synchronised flag, held at its source): ok"
                                             if ok else ": VIOLATION: a bit's capture is not a handshake's"), ok))

    # ---- output ports: none made by gates from flip-flops of two domains ----
    for pname, p in sorted(mod.get("ports", {}).items()):
        if p["direction"] != "output":
            continue
        for i, b in enumerate(p["bits"]):
            if not isinstance(b, int):
                continue
            doms = {dom(f) for f in sources([b])}
            if len(doms) > 1:
                results.append((f"output {pname}[{i}] from the domains {', '.join(sorted(doms))}: VIOLATION: "
                                "gates join two clock domains on an output pin", False))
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
