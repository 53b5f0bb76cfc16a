"""Bench PWL sources that imitate the GRO TDC for the co-simulation smoke deck.

The GRO's fine count starts at PRESET_FINE and advances once between each two falling reference
edges, 1 ns after the rising edge between them, by that interval's window count: P for a
post-injection window, F for a free one (window k, read at falling edge k, is framed by
sel = k mod 2 from reset; window 0 has no injection and counts F).
Its state goes out as the counter bits q3..q0 and the held ring nodes p4..p0 (p_i = s_i) with
the ring states of the architecture page ("GRO TDC code"), each a PWL source with 30 ps edges.

Usage: python3 benches/cosim/gro_pwl.py benches/cosim/cosim_smoke.sp
rewrites the lines between '* BEGIN GRO SOURCES' and '* END GRO SOURCES' of that deck.
"""
import sys

VDD = 1.2
T_REF = 10e-9           # reference period
T_FIRST = 2e-9          # first rising reference edge (edge 0)
# where in the period the held state moves: 1 ns after the rising reference edge, 4 ns before
# the logic reads it at the falling edge; the sources imitate the counts, not the windows'
# timing (edge_gen_div's P window holds the rising edge, its F window lies 1.5 to 4.8 ns after
# a falling edge)
T_STEP = 1e-9
T_EDGE = 30e-12         # source edges
PRESET_FINE = 0
# (first window, last window, P, F): slow, then fast, then on frequency
PHASES = [(0, 19, 36, 38), (20, 33, 41, 38), (34, 47, 38, 38)]
# s0 s1 s2 s3 s4 for index 0..9
RING = ["11010", "10010", "10110", "10100", "10101",
        "00101", "01101", "01001", "01011", "01010"]


def counts(k):
    for first, last, p, f in PHASES:
        if first <= k <= last:
            return p if (k % 2 == 1) else f
    raise ValueError(k)


def bits(fine):
    q, idx = divmod(fine, 10)
    out = {f"q{i}": (q >> i) & 1 for i in range(4)}
    out.update({f"p{i}": int(RING[idx][i]) for i in range(5)})
    return out


def sources():
    windows = PHASES[-1][1] + 1
    fine = PRESET_FINE
    points = {name: [(0.0, v)] for name, v in bits(fine).items()}
    for k in range(windows):
        t = T_FIRST + k * T_REF + T_STEP
        new = (fine + counts(k)) % 160
        old_b, new_b = bits(fine), bits(new)
        for name in points:
            if old_b[name] != new_b[name]:
                points[name].append((t, old_b[name]))
                points[name].append((t + T_EDGE, new_b[name]))
        fine = new
    lines = []
    for name in ["q3", "q2", "q1", "q0", "p4", "p3", "p2", "p1", "p0"]:
        pts = [f"{t * 1e9:.3f}n {VDD * v:g}" for t, v in points[name]]
        lines.append(f"vg{name} g{name} 0 pwl(")
        for i in range(0, len(pts), 8):
            lines.append("+ " + "  ".join(pts[i:i + 8]))
        lines.append("+ )")
    return lines


def main(deck):
    text = open(deck).read().split("\n")
    a = text.index("* BEGIN GRO SOURCES")
    b = text.index("* END GRO SOURCES")
    text[a + 1:b] = sources()
    open(deck, "w").write("\n".join(text))


if __name__ == "__main__":
    main(sys.argv[1])
