"""Writes bench/clk_frame.sub: clkgen's frame as ideal sources, the stand-in for clkgen in
front_a's long transients (chop, mc, kick). The real clkgen, 38 cells switching on a 4 MHz
clock, took 7 s per simulated microsecond of front_a at tt (5n steps); with this stand-in
the same bench ran at 0.8 s per microsecond. The idd bench keeps the real clkgen.

The edges are clkgen's own, read from its tran bench at tt_3v3_typ on the schematic (the
50 % crossings of its outputs over 0..17.2 us, rounded to 0.1 ns): in counts of the 250 ns
input clock from the frame's start, P1 and D1 high over counts 0-2, the reset (RSTB low)
over 2.5-3.5, P1 again over 4-6 (the demodulator rests over counts 2-6), then P2/D2 and
P1/D1 alternate every two counts until the frame ends at count 64 (16 us): 16 P1 and 15 P2
half periods, 15 D1 and 15 D2 (clkgen's balanced frame). Each edge takes 0.2 ns here
(clkgen's outputs switch in about 0.1 ns into their loads). The complements switch at the
same instants. tests/test_front_a.py holds these edges against clkgen's simulated ones.

    python blocks/front_a/bench/frame_standin.py     (rewrites clk_frame.sub)"""
from pathlib import Path

FRAME_NS = 16000.0
EDGE_NS = 0.2
# (rise, fall) of each high pulse in one frame, ns from the frame's start (clkgen, tt)
P1 = [(5.7, 502.6), (1002.7, 1502.6)] + [(2005.7 + 1000 * k, 2502.6 + 1000 * k) for k in range(14)]
P2 = [(1505.6 + 1000 * k, 2002.8 + 1000 * k) for k in range(15)]
D1 = [(5.9, 502.9)] + [(2005.9 + 1000 * k, 2502.9 + 1000 * k) for k in range(14)]
D2 = [(1505.8 + 1000 * k, 2003.1 + 1000 * k) for k in range(15)]
RST = [(626.9, 877.0)]          # RST high (RSTB low)
PULSES = {"P1": P1, "P2": P2, "D1": D1, "D2": D2, "RST": RST}


def high_at(pulses, t):
    return any(a <= t < b for a, b in pulses) or any(a <= t + FRAME_NS < b for a, b in pulses)


def pwl(net, pulses, inverted=False):
    """A source on `net` repeating every frame (r=0): high over the pulses, VSS-referred."""
    hi, lo = ("0", "{vdd}") if inverted else ("{vdd}", "0")
    pts = [(0.0, hi if high_at(pulses, 0.0) else lo)]
    for a, b in pulses:
        for t, rising in ((a, True), (b, False)):
            t = t - FRAME_NS if t >= FRAME_NS else t
            pts += [(t - EDGE_NS / 2, lo if rising else hi), (t + EDGE_NS / 2, hi if rising else lo)]
    pts.sort()
    pts.append((FRAME_NS, pts[0][1]))
    return f"V{net} {net} VSS pwl(" + " ".join(f"{t:.6g}n {v}" for t, v in pts) + ") r=0"


def text():
    head = ("* clk_frame: clkgen's frame as ideal sources (a bench part, written by\n"
            "* bench/frame_standin.py): the stand-in for clkgen's body in front_a's long transients\n")
    lines = []
    for net, pulses in PULSES.items():
        lines += [pwl(net, pulses), pwl(net + "B", pulses, inverted=True)]
    # the demodulator's pattern, readable by name on either view (the extracted netlist names
    # clkgen's output nets after its own labels): 1 Tohm on each demodulator phase, whose
    # current (@r.x1.xck.rpat_d1[i]) is the phase's level over 1 Tohm (bench/resp.ctl)
    lines += ["* the demodulator's phases as 1 Tohm currents (bench/resp.ctl reads the pattern)",
              "RPAT_D1 D1 VSS 1e12", "RPAT_D2 D2 VSS 1e12"]
    return head + "\n".join(lines) + "\n"


if __name__ == "__main__":
    (Path(__file__).parent / "clk_frame.sub").write_text(text())
