"""The edge kind (pavo.edges): every measure against analytic PWL waveforms whose edges are
known, tight enough that a swapped edge, a factor of 2 or a min taken for a max fails; bad
declarations are SpecError naming the field; a missing signal or no edges is SimError; and
one real ngspice transient (tests/cases/runner/pwl_edges.cir) read back through the raw file."""
import numpy as np
import pytest

from pavo import CASES, edges, ngspice
from pavo.ngspice import SimError
from pavo.schema import SpecError

NS, US, PC = 1e-9, 1e-6, 1e-12
VH, MID = 3.3, 1.65
T_END = 21.5 * US
WHERE = "blocks/clk/block.yaml: edges.tran.figures"
TIME = 1e-15            # 1 fs: the waveforms are exactly linear between samples

# --- the analytic waveforms ----------------------------------------------------------
# clk: 20 pulses, mid-level (1.65 V) rises at R, falls at F; periods 996..1004 ns and high
# times 290/300/310 ns vary per cycle, rise 2.0..2.3 ns and fall 5.0..5.4 ns (0-100 %)
K = np.arange(20)
PER = (1000 + 2 * ((7 * K[:-1]) % 5 - 2)) * NS
R = 0.5 * US + np.concatenate(([0.0], np.cumsum(PER)))
HIGH = (300 + 10 * (K % 3 - 1)) * NS
F = R + HIGH
TR = (2.0 + 0.1 * (K % 4)) * NS
TF = (5.0 + 0.2 * (K % 3)) * NS
# p1/p2: two phases of 1 us cycles from C: p1 falls 8 ns before p2 rises, p2 falls 12 ns
# before p1 rises again
C = 0.3 * US + K * US
P1 = [(c, c + 480 * NS) for c in C]
P2 = [(c + 488 * NS, c + 988 * NS) for c in C]
# q: high, falls D after each clk rise (20..29 ns), rises again 500 ns after the clk rise
D = (20 + 3 * (K % 4)) * NS
# bclk: 10 MHz, 70 rises at B; rst rises 30 ns after the bclk rises in MARKS
B = 0.55 * US + np.arange(70) * 100 * NS
MARKS = [0, 16, 32, 44, 60]                        # 16, 16, 12, 16 clocks between
RST_END = np.array([70, 170, 70, 70, 70]) * NS     # the 2nd spans a clock: between falls, 17 and 15
# en: high 1.2..1.5 us + 2k us; i(vs) after each en rise 5 pC; after each fall Q plus the
# first half of a ramp pulse across the window's end (1.25 pC) plus 7 pC outside the window
E = 1.2 * US + np.arange(4) * 2 * US
G = E + 300 * NS
Q = np.array([1.0, -5.0, 2.0, 1.5]) * PC
WIN = 100 * NS
Q_FALL = Q + 1.25 * PC
# node: a switched node. Centred on each en rise it steps (2 ns) from L_PREV to 1.2 V, then
# ramps down to 1.0 V over S (an overshoot settling); centred on each en fall it steps to L
# and stays. Settling into a band of 0.05 V ends where the ramp passes 1.05 V: 1 ns +
# 0.75 S after the edge
S = np.array([20.0, 30.0, 40.0, 50.0]) * NS
L = np.array([0.3, 0.5, 0.2, 0.4])
L_PREV = np.concatenate(([0.0], L[:-1]))
SETTLE = 1 * NS + 0.75 * S
# i(vg): a gate pin's current on each en rise (its 2 ns edge from E - 1 ns to E + 1 ns): 4 pC
# in the edge's first half, before its mid-level crossing, and 2 pC after it: the whole edge
# draws 6 pC; integrated from the crossing it would read 2 pC
Q_GATE, Q_GATE_AFTER = 6 * PC, 2 * PC


def pulses(times, tr, tf, v=VH):
    """PWL breakpoints of pulses given by their mid-level rise and fall times."""
    times = list(times)
    tr, tf = np.broadcast_to(tr, len(times)), np.broadcast_to(tf, len(times))
    pts = [(0.0, 0.0)]
    for (r, f), a, b in zip(times, tr, tf):
        pts += [(r - a / 2, 0.0), (r + a / 2, v), (f - b / 2, v), (f + b / 2, 0.0)]
    return pts


def triangle(t0, width, area):
    return [(t0, 0.0), (t0 + width / 2, 2 * area / width), (t0 + width, 0.0)]


def build():
    sig = {"v(clk)": pulses(zip(R, F), TR, TF),
           "v(p1)": pulses(P1, 2 * NS, 2 * NS),
           "v(p2)": pulses(P2, 2 * NS, 2 * NS),
           "v(bclk)": pulses([(b, b + 50 * NS) for b in B], 2 * NS, 2 * NS),
           "v(rst)": pulses([(B[m] + 30 * NS, B[m] + w) for m, w in zip(MARKS, RST_END)], 2 * NS, 2 * NS),
           "v(en)": pulses(zip(E, G), 2 * NS, 2 * NS),
           "v(flat)": [(0.0, 1.0)]}
    # overlap: in cycle 3, p2 rises 5 ns before p1 falls; in cycle 6 p2 is a 40 ns pulse
    # entirely inside p1's high time
    p2x = list(P2)
    p2x[3] = (P1[3][1] - 5 * NS, P2[3][1])
    sig["v(p2x)"] = pulses(p2x, 2 * NS, 2 * NS)
    p2y = list(P2)
    p2y[6] = (P1[6][0] + 100 * NS, P1[6][0] + 140 * NS)
    sig["v(p2y)"] = pulses(p2y, 2 * NS, 2 * NS)
    q = [(0.0, VH)]
    for r, d in zip(R, D):
        q += [(r + d - NS, VH), (r + d + NS, 0.0), (r + 499 * NS, 0.0), (r + 501 * NS, VH)]
    sig["v(q)"] = q
    i = [(0.0, 0.0)]
    for e, g, qk in zip(E, G, Q):
        i += triangle(e + 10 * NS, 20 * NS, 5 * PC)
        i += triangle(g + 10 * NS, 20 * NS, qk)
        i += [(g + 95 * NS, 0.0), (g + 105 * NS, 1e-3), (g + 106 * NS, 0.0)]
        i += triangle(g + 150 * NS, 20 * NS, 7 * PC)
    sig["i(vs)"] = i
    sig["i(vg)"] = [(0.0, 0.0)] + [p for e in E for p in triangle(e - NS, NS, 4 * PC) + triangle(e + 1e-15, NS, 2 * PC)]
    node = [(0.0, 0.0)]
    for e, g, s_k, l_k in zip(E, G, S, L):
        node += [(e - NS, node[-1][1]), (e + NS, 1.2), (e + NS + s_k, 1.0), (g - NS, 1.0), (g + NS, l_k)]
    sig["v(node)"] = node
    # the samples: a 0.1 ns grid plus every breakpoint (as a simulator's breakpoints), so
    # each waveform is exactly linear between samples; edges fall between grid points
    t = np.arange(0.0, T_END, 0.1 * NS)
    for pts in sig.values():
        t = np.union1d(t, [p[0] for p in pts])
    waves = {"time": t}
    for name, pts in sig.items():
        x, y = np.array(pts).T
        assert np.all(np.diff(x) > 0), name
        waves[name] = np.interp(t, x, y)
    return waves


@pytest.fixture(scope="module")
def waves():
    return build()


def one(waves, **d):
    return edges.measure_all(waves, {"f": d}, "test")["f"]


# --- crossings -----------------------------------------------------------------------

def test_crossings_interpolate_and_at_level_counts_as_high():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    y = np.array([0.0, 1.0, 3.0, 1.65, 0.0, 3.3])
    r, f = edges.crossings(t, y, MID)
    assert r == pytest.approx([1.325, 4.5]) and f == pytest.approx([3.0 + 0.0])
    # reaching the level exactly is a rise; staying at it is no fall
    r, f = edges.crossings(np.arange(4.0), np.array([0.0, MID, MID, 3.3]), MID)
    assert list(r) == [1.0] and len(f) == 0


# --- each measure ----------------------------------------------------------------------

def test_period(waves):
    clk = dict(measure="period", signal="v(clk)", level=MID)
    assert one(waves, **clk) == pytest.approx(np.mean(PER), abs=TIME)
    assert one(waves, **clk, stat="min") == pytest.approx(996 * NS, abs=TIME)
    assert one(waves, **clk, stat="max") == pytest.approx(1004 * NS, abs=TIME)
    assert one(waves, **clk, stat="first") == pytest.approx(PER[0], abs=TIME)
    assert one(waves, **clk, stat="last") == pytest.approx(PER[-1], abs=TIME)
    assert one(waves, **clk, stat="count") == 19
    assert one(waves, **clk, stat="first", scale=1e9) == pytest.approx(PER[0] / NS, abs=1e-6)
    # after: the rises before it are not edges; the first period is then R[6] - R[5]
    assert one(waves, **clk, stat="first", after=R[5] - NS) == pytest.approx(PER[5], abs=TIME)
    assert one(waves, **clk, stat="count", after=R[5] - NS) == 14


def test_duty(waves):
    duty = HIGH[:-1] / PER                      # per full cycle: the last pulse has no next rise
    d = dict(measure="duty", signal="v(clk)", level=MID)
    assert one(waves, **d) == pytest.approx(np.mean(duty), rel=1e-9)
    assert one(waves, **d, stat="min") == pytest.approx(duty.min(), rel=1e-9)
    assert one(waves, **d, stat="max") == pytest.approx(duty.max(), rel=1e-9)
    assert one(waves, **d, stat="count") == 19
    # at 0.33 V the 10 % points: the high time grows by 0.4 (tr + tf), the period by the
    # change of 0.4 tr from one rise to the next
    lo = (HIGH[:-1] + 0.4 * (TR[:-1] + TF[:-1])) / (PER - 0.4 * np.diff(TR))
    assert one(waves, signal="v(clk)", measure="duty", level=0.33, stat="first") == pytest.approx(lo[0], rel=1e-9)


def test_nonoverlap_both_sides(waves):
    d = dict(measure="nonoverlap", a="v(p1)", b="v(p2)", level=MID)
    assert one(waves, **d) == pytest.approx(8 * NS, abs=TIME)                 # default min
    assert one(waves, **d, stat="max") == pytest.approx(12 * NS, abs=TIME)
    # 20 falls of p1 each followed by p2; 19 falls of p2 followed by p1 (the last is not)
    assert one(waves, **d, stat="count") == 39
    assert one(waves, **d, stat="mean") == pytest.approx((20 * 8 + 19 * 12) / 39 * NS, abs=TIME)
    assert one(waves, **d, stat="first") == pytest.approx(8 * NS, abs=TIME)
    # the same pair the other way round: the same set of gaps
    assert one(waves, **dict(d, a="v(p2)", b="v(p1)"), stat="max") == pytest.approx(12 * NS, abs=TIME)


def test_overlap_is_negative(waves):
    d = dict(measure="nonoverlap", a="v(p1)", b="v(p2x)", level=MID)
    assert one(waves, **d) == pytest.approx(-5 * NS, abs=TIME)
    assert one(waves, **d, stat="max") == pytest.approx(12 * NS, abs=TIME)
    assert one(waves, **d, stat="count") == 39           # the overlap replaces that cycle's gap
    assert one(waves, **dict(d, a="v(p2x)", b="v(p1)")) == pytest.approx(-5 * NS, abs=TIME)
    # a pulse of b entirely inside a's high time: minus its whole width
    assert one(waves, **dict(d, b="v(p2y)")) == pytest.approx(-40 * NS, abs=TIME)
    # after: the overlap is before it, so not counted
    assert one(waves, **d, after=C[4]) == pytest.approx(8 * NS, abs=TIME)


def test_delay(waves):
    d = dict(measure="delay", a="v(clk)", b="v(q)", level=MID, edge_a="rise", edge_b="fall")
    assert one(waves, **d) == pytest.approx(29 * NS, abs=TIME)               # default max
    assert one(waves, **d, stat="min") == pytest.approx(20 * NS, abs=TIME)
    assert one(waves, **d, stat="mean") == pytest.approx(np.mean(D), abs=TIME)
    assert one(waves, **d, stat="count") == 20
    # the other edge of b: q rises 500 ns after each clk rise
    assert one(waves, **dict(d, edge_b="rise")) == pytest.approx(500 * NS, abs=TIME)
    # the other edge of a: from each clk fall to the next q fall (the next cycle)
    fall_to_q = R[1:] + D[1:] - F[:-1]
    assert one(waves, **dict(d, edge_a="fall")) == pytest.approx(fall_to_q.max(), abs=TIME)
    # separate levels: q's 10 % point is 0.8 ns after its mid-level (2 ns fall)
    sep = dict(measure="delay", a="v(clk)", b="v(q)", level_a=MID, level_b=0.33, edge_a="rise", edge_b="fall")
    assert one(waves, **sep) == pytest.approx(29.8 * NS, abs=TIME)


def test_rise_and_fall(waves):
    rise = dict(measure="rise", signal="v(clk)", low=0.33, high=2.97)
    fall = dict(rise, measure="fall")
    assert one(waves, **rise) == pytest.approx(0.8 * TR.max(), abs=TIME)     # default max
    assert one(waves, **rise, stat="min") == pytest.approx(0.8 * TR.min(), abs=TIME)
    assert one(waves, **rise, stat="count") == 20
    assert one(waves, **fall) == pytest.approx(0.8 * TF.max(), abs=TIME)
    assert one(waves, **fall, stat="min") == pytest.approx(0.8 * TF.min(), abs=TIME)
    assert one(waves, **fall, stat="first") == pytest.approx(0.8 * TF[0], abs=TIME)
    # 20-80 %: 0.6 of the ramp
    assert one(waves, **dict(rise, low=0.66, high=2.64), stat="last") == pytest.approx(0.6 * TR[-1], abs=TIME)


def test_count(waves):
    d = dict(measure="count", signal="v(bclk)", marker="v(rst)", level=MID)
    assert one(waves, **d) == 12                                               # default min
    assert one(waves, **d, stat="max") == 16
    assert one(waves, **d, stat="first") == 16
    assert one(waves, **d, stat="mean") == pytest.approx(15.0)
    assert one(waves, **d, stat="count") == 4


def test_width(waves):
    d = dict(measure="width", signal="v(clk)", level=MID)
    assert one(waves, **d) == pytest.approx(290 * NS, abs=TIME)               # default min, high
    assert one(waves, **d, stat="max") == pytest.approx(310 * NS, abs=TIME)
    assert one(waves, **d, stat="count") == 20
    low = R[1:] - F[:-1]
    assert one(waves, **d, polarity="low") == pytest.approx(low.min(), abs=TIME)
    assert one(waves, **d, polarity="low", stat="max") == pytest.approx(low.max(), abs=TIME)
    assert one(waves, **d, polarity="low", stat="count") == 19


def test_charge(waves):
    d = dict(measure="charge", signal="i(vs)", at="v(en)", level=MID, edge="fall", before=5 * NS, window=WIN)
    assert one(waves, **d) == pytest.approx(np.abs(Q_FALL).max(), rel=1e-9)   # default maxabs: 3.75 pC
    assert one(waves, **d, stat="max") == pytest.approx(Q_FALL.max(), rel=1e-9)
    assert one(waves, **d, stat="min") == pytest.approx(Q_FALL.min(), rel=1e-9)
    assert one(waves, **d, stat="first") == pytest.approx(Q_FALL[0], rel=1e-9)
    assert one(waves, **d, stat="last", scale=1e15) == pytest.approx(Q_FALL[-1] * 1e15, rel=1e-9)
    assert one(waves, **d, stat="count") == 4
    # the rise edges carry 5 pC each
    assert one(waves, **dict(d, edge="rise"), stat="min") == pytest.approx(5 * PC, rel=1e-9)
    # a window of 200 ns takes the whole straddling pulse (5 pC) and the 7 pC one
    assert one(waves, **dict(d, window=2 * WIN), stat="first") == pytest.approx(Q[0] + 12 * PC, rel=1e-9)


def test_charge_counts_the_whole_edge(waves):
    """A gate pin draws charge from the start of its edge: integrated from `before` the
    crossing it is the whole 6 pC; from (just before) the crossing only the 2 pC after it."""
    d = dict(measure="charge", signal="i(vg)", at="v(en)", level=MID, edge="rise", window=5 * NS)
    assert one(waves, **d, before=2 * NS, stat="min") == pytest.approx(Q_GATE, rel=1e-9)
    assert one(waves, **d, before=2 * NS, stat="max") == pytest.approx(Q_GATE, rel=1e-9)
    assert one(waves, **d, before=2 * NS, stat="count") == 4
    assert one(waves, **d, before=1e-15, stat="max") == pytest.approx(Q_GATE_AFTER, rel=1e-6)
    # the falls draw nothing in this waveform
    assert one(waves, **dict(d, edge="fall"), before=2 * NS) == pytest.approx(0.0, abs=1e-20)
    # an edge whose `before` reaches back past the start of the run gives no value: the
    # first rise (at 1.2 us) drops out when the integral would start before t = 0
    assert one(waves, **d, before=E[0] + NS, stat="count") == 3


def _high_time(pulses_, t0, t1):
    """Time the (rise, fall) pulses are high inside [t0, t1], pulse by pulse."""
    total = 0.0
    for r, f in pulses_:
        lo, hi = max(r, t0), min(f, t1)
        if hi > lo:
            total += hi - lo
    return total


def test_balance(waves):
    """Per frame (between rises of rst) the share of DC two phases pass: each phase's high
    time summed over the frame, cut at its ends; the frames hold 16, 16, 12 and 16 clocks."""
    marks = [B[m] + 30 * NS for m in MARKS]
    want = []
    for m0, m1 in zip(marks[:-1], marks[1:]):
        a, b = _high_time(P1, m0, m1), _high_time(P2, m0, m1)
        want.append(abs(a - b) / (a + b))
    want = np.array(want)
    assert len(set(np.round(want, 6))) > 1                     # unequal frames: min and max differ
    d = dict(measure="balance", a="v(p1)", b="v(p2)", marker="v(rst)", level=MID)
    assert one(waves, **d) == pytest.approx(want.max(), rel=1e-6)          # default max
    assert one(waves, **d, stat="min") == pytest.approx(want.min(), rel=1e-6)
    assert one(waves, **d, stat="first") == pytest.approx(want[0], rel=1e-6)
    assert one(waves, **d, stat="count") == 4
    # the phases in the other order: the same shares
    assert one(waves, **dict(d, a="v(p2)", b="v(p1)")) == pytest.approx(want.max(), rel=1e-6)
    # one phase against itself: balanced in every frame
    assert one(waves, **dict(d, b="v(p1)")) == 0.0


def test_level(waves):
    t = R[3] + 0.4 * NS                                          # on the ramp, between samples
    assert one(waves, measure="level", signal="v(clk)", t=t) == pytest.approx(MID + VH * 0.4 * NS / TR[3], rel=1e-9)
    assert one(waves, measure="level", signal="v(clk)", t=R[3] + 100 * NS) == pytest.approx(VH)
    assert one(waves, measure="level", signal="V(CLK)", t=0.1 * US) == 0.0    # ngspice names: case-blind


def test_settle(waves):
    d = dict(measure="settle", signal="v(node)", at="v(en)", level=MID, edge="rise", band=0.05, window=200 * NS)
    assert one(waves, **d) == pytest.approx(SETTLE.max(), rel=1e-6)        # default max: 38.5 ns
    assert one(waves, **d, stat="min") == pytest.approx(SETTLE.min(), rel=1e-6)
    assert one(waves, **d, stat="first", scale=1e9) == pytest.approx(16.0, rel=1e-6)
    # a band of 0.25 V: the ramp stays inside it, the node settles as it crosses 0.75 V on
    # the step (from 0 V on the first edge: 0.75/1.2 of the 2 ns step, 1 ns before the edge)
    assert one(waves, **dict(d, band=0.25), stat="first") == pytest.approx(-1 * NS + 2 * NS * 0.75 / 1.2, abs=1e-13)
    # never out of a band of 2 V: settled at the edge
    assert one(waves, **dict(d, band=2.0)) == 0.0
    # the falls: a flat step to L, settled within the step's 1 ns after the edge
    assert one(waves, **dict(d, edge="fall"), stat="max") < 1.01 * NS


def test_step(waves):
    d = dict(measure="step", signal="v(node)", at="v(en)", level=MID, edge="fall", before=5 * NS, window=50 * NS)
    falls = L - 1.0
    assert one(waves, **d) == pytest.approx(np.abs(falls).max(), rel=1e-9)  # default maxabs: 0.8
    assert one(waves, **d, stat="max") == pytest.approx(falls.max(), rel=1e-9)
    assert one(waves, **d, stat="min") == pytest.approx(falls.min(), rel=1e-9)
    assert one(waves, **d, stat="mean") == pytest.approx(falls.mean(), rel=1e-9)
    # the rises: from the previous level to the ramp's end, 1.0 V
    rises = 1.0 - L_PREV
    assert one(waves, **dict(d, edge="rise", window=100 * NS), stat="first") == pytest.approx(rises[0], rel=1e-9)
    assert one(waves, **dict(d, edge="rise", window=100 * NS), stat="min") == pytest.approx(rises.min(), rel=1e-9)
    # a window that ends on the ramp (10 ns after the rise, S = 20 ns: 1.2 - 0.2 x 9/20)
    assert one(waves, **dict(d, edge="rise", window=10 * NS), stat="first") == pytest.approx(1.11, rel=1e-9)


def test_measure_all_several_figures(waves):
    figs = {"period_ns": {"measure": "period", "signal": "v(clk)", "level": MID, "scale": 1.0e9},
            "nonoverlap_ns": {"measure": "nonoverlap", "a": "v(p1)", "b": "v(p2)", "level": MID, "scale": 1.0e9},
            "qinj_fc": {"measure": "charge", "signal": "i(vs)", "at": "v(en)", "level": MID, "edge": "fall",
                        "before": 5 * NS, "window": WIN, "stat": "maxabs", "scale": 1.0e15}}
    got = edges.measure_all({k: list(v) for k, v in waves.items()}, figs, "run")
    assert set(got) == set(figs) and all(type(v) is float for v in got.values())
    assert got["nonoverlap_ns"] == pytest.approx(8.0, abs=1e-6)
    assert got["qinj_fc"] == pytest.approx(3750.0, rel=1e-9)


# --- declarations ----------------------------------------------------------------------

def test_check_accepts_the_documented_example():
    figs = {"period_ns": {"measure": "period", "signal": "v(clk)", "level": 1.65, "scale": 1.0e9},
            "duty_min": {"measure": "duty", "signal": "v(p1)", "level": 1.65, "stat": "min"},
            "nonoverlap_ns": {"measure": "nonoverlap", "a": "v(p1)", "b": "v(p2)", "level": 1.65, "scale": 1.0e9},
            "qinj_fc": {"measure": "charge", "signal": "i(vs)", "at": "v(en)", "level": 1.65, "edge": "fall",
                        "before": 2.0e-9, "window": 100.0e-9, "stat": "maxabs", "scale": 1.0e15},
            "d": {"measure": "delay", "a": "v(a)", "b": "v(b)", "level_a": 1, "level_b": 2,
                  "edge_a": "rise", "edge_b": "fall", "after": 1e-6},
            "w": {"measure": "width", "signal": "v(a)", "level": 1, "polarity": "low"}}
    assert edges.check(figs, WHERE) is figs


@pytest.mark.parametrize("decl, field, says", [
    ({"measure": "jitter", "signal": "v(clk)"}, "measure", "'jitter' is not one of period, duty"),
    ({"signal": "v(clk)", "level": 1.65}, "measure", "None is not one of"),
    ({"measure": "period", "signal": "v(clk)"}, "level", "missing"),
    ({"measure": "period", "signal": "v(clk)", "level": 1.65, "edge": "rise"}, "edge", "unknown argument of 'period'"),
    ({"measure": "period", "signal": "v(clk)", "level": "1.65"}, "level", "expected a number"),
    ({"measure": "period", "signal": "v(clk)", "level": 1.65, "scale": "1e9"}, "scale", "write 1.0e+9"),
    ({"measure": "period", "signal": "v(clk)", "level": True}, "level", "expected a number"),
    ({"measure": "period", "signal": 3, "level": 1.65}, "signal", "expected a vector name"),
    ({"measure": "duty", "signal": "v(p1)", "level": 1.65, "stat": "median"}, "stat",
     "'median' is not one of min, max, mean, maxabs, first, last, count"),
    ({"measure": "charge", "signal": "i(vs)", "at": "v(en)", "level": 1.65, "edge": "falling", "before": 1e-9,
      "window": 1e-7},
     "edge", "'falling' is not one of rise, fall"),
    ({"measure": "charge", "signal": "i(vs)", "at": "v(en)", "level": 1.65, "edge": "fall", "before": 1e-9,
      "window": -1e-7}, "window", "not a positive time"),
    # integrating from the edge's crossing leaves out the part of the edge before it
    ({"measure": "charge", "signal": "i(vs)", "at": "v(en)", "level": 1.65, "edge": "fall", "window": 1e-7},
     "before", "missing"),
    ({"measure": "charge", "signal": "i(vs)", "at": "v(en)", "level": 1.65, "edge": "fall", "before": 0,
      "window": 1e-7}, "before", "not a positive time"),
    ({"measure": "balance", "a": "v(p1)", "b": "v(p2)", "level": 1.65}, "marker", "missing"),
    ({"measure": "width", "signal": "v(a)", "level": 1, "polarity": "up"}, "polarity", "'up' is not one of high, low"),
    ({"measure": "settle", "signal": "v(a)", "at": "v(en)", "level": 1, "edge": "rise", "band": 0, "window": 1e-7},
     "band", "not a positive value"),
    ({"measure": "settle", "signal": "v(a)", "at": "v(en)", "level": 1, "edge": "rise", "window": 1e-7}, "band",
     "missing"),
    ({"measure": "step", "signal": "v(a)", "at": "v(en)", "level": 1, "edge": "fall", "before": -1e-9, "window": 1e-7},
     "before", "not a positive time"),
    ({"measure": "delay", "a": "v(a)", "b": "v(b)", "edge_a": "rise", "edge_b": "up", "level": 1}, "edge_b",
     "'up' is not one of rise, fall"),
    ({"measure": "delay", "a": "v(a)", "b": "v(b)", "edge_a": "rise", "edge_b": "fall", "level_a": 1}, "level_b",
     "missing"),
    ({"measure": "rise", "signal": "v(a)", "low": 2.97, "high": 0.33}, "high", "not above low"),
    ({"measure": "level", "signal": "v(a)", "t": 1e-6, "after": None}, "after", "no value"),
])
def test_check_rejects_naming_the_field(decl, field, says):
    with pytest.raises(SpecError) as e:
        edges.check({"fig": decl}, WHERE)
    msg = str(e.value)
    assert msg.startswith(f"{WHERE}.fig.{field}: "), msg
    assert says in msg, msg


def test_check_rejects_a_figure_that_is_no_mapping():
    with pytest.raises(SpecError, match=r"^blocks/clk/block.yaml: fig: expected a mapping"):
        edges.check({"fig": "period"}, "blocks/clk/block.yaml")


# --- runs that cannot be measured ------------------------------------------------------

def test_missing_signal_is_an_error(waves):
    with pytest.raises(SimError, match=r"^run: f \(period\): no vector 'v\(clock\)'"):
        edges.measure_all(waves, {"f": {"measure": "period", "signal": "v(clock)", "level": MID}}, "run")


@pytest.mark.parametrize("decl", [
    {"measure": "period", "signal": "v(flat)", "level": MID},                       # no edge at all
    {"measure": "duty", "signal": "v(clk)", "level": 5.0},                          # level never reached
    {"measure": "period", "signal": "v(rst)", "level": MID, "after": B[60]},        # one rise: no period
    {"measure": "nonoverlap", "a": "v(flat)", "b": "v(p2)", "level": MID},
    {"measure": "count", "signal": "v(bclk)", "marker": "v(flat)", "level": MID},
    {"measure": "rise", "signal": "v(flat)", "low": 0.33, "high": 2.97},
    {"measure": "charge", "signal": "i(vs)", "at": "v(en)", "level": MID, "edge": "fall", "before": NS,
     "window": 20 * US},
    {"measure": "balance", "a": "v(p1)", "b": "v(p2)", "marker": "v(flat)", "level": MID},
])
def test_nothing_to_measure_is_an_error(waves, decl):
    with pytest.raises(SimError, match=r"^run: f \(\w+\): nothing to measure"):
        edges.measure_all(waves, {"f": decl}, "run")


def test_level_outside_the_run_is_an_error(waves):
    with pytest.raises(SimError, match="outside the run"):
        one(waves, measure="level", signal="v(clk)", t=1.0)


# --- one real ngspice transient ------------------------------------------------------

def test_ngspice_transient_edges(tmp_path):
    """PWL sources of known edges (see the deck's header) through ngspice, `tran 1n 10u`;
    the measures agree with the edges to a thousandth of the 1 ns step."""
    deck = CASES / "runner" / "pwl_edges.cir"
    rundir = tmp_path / "run"
    assert ngspice.run(deck, CASES / "runner" / "dut_divider.spice", rundir) == {"done": 1.0}
    waves = ngspice.read_ascii_raw(rundir / "tran.raw")
    figs = {"period": {"measure": "period", "signal": "v(clk)", "level": MID},
            "periods": {"measure": "period", "signal": "v(clk)", "level": MID, "stat": "count"},
            "half_period": {"measure": "period", "signal": "v(half)", "level": MID / 2, "stat": "max"},
            "duty": {"measure": "duty", "signal": "v(clk)", "level": MID, "stat": "min"},
            "rise": {"measure": "rise", "signal": "v(clk)", "low": 0.33, "high": 2.97},
            "fall": {"measure": "fall", "signal": "v(clk)", "low": 0.33, "high": 2.97},
            "gap_min": {"measure": "nonoverlap", "a": "v(p1)", "b": "v(p2)", "level": MID},
            "gap_max": {"measure": "nonoverlap", "a": "v(p1)", "b": "v(p2)", "level": MID, "stat": "max"},
            "delay": {"measure": "delay", "a": "v(clk)", "b": "v(p1)", "level": MID, "edge_a": "rise",
                      "edge_b": "fall"},
            "q_first": {"measure": "charge", "signal": "i(vs)", "at": "v(en)", "level": MID, "edge": "fall",
                        "before": 5e-9, "window": 100e-9, "stat": "first"},
            "q_max": {"measure": "charge", "signal": "i(vs)", "at": "v(en)", "level": MID, "edge": "fall",
                      "before": 5e-9, "window": 100e-9},
            "width": {"measure": "width", "signal": "v(en)", "level": MID},
            "level": {"measure": "level", "signal": "v(half)", "t": 0.5e-6}}
    got = edges.measure_all(waves, figs, str(rundir / "tran.raw"))
    step = 1 * NS
    assert got["period"] == pytest.approx(1 * US, abs=1e-3 * step)
    assert got["periods"] == 8
    assert got["half_period"] == pytest.approx(1 * US, abs=1e-3 * step)
    assert got["duty"] == pytest.approx(0.3, abs=1e-3 * step / US)
    assert got["rise"] == pytest.approx(0.8 * 2 * NS, abs=1e-3 * step)
    assert got["fall"] == pytest.approx(0.8 * 6 * NS, abs=1e-3 * step)
    assert got["gap_min"] == pytest.approx(8 * NS, abs=1e-3 * step)
    assert got["gap_max"] == pytest.approx(12 * NS, abs=1e-3 * step)
    # each clk rise (k + 0.5 us) to the next p1 fall (k + 0.58 us)
    assert got["delay"] == pytest.approx(80 * NS, abs=1e-3 * step)
    # 1 V, 2 V, ... triangles of 20 ns into 1 kohm: 10 pC per volt, into the source's + end
    assert got["q_first"] == pytest.approx(-10 * PC, rel=1e-6)
    assert got["q_max"] == pytest.approx(20 * PC, rel=1e-6)
    assert got["width"] == pytest.approx(300 * NS, abs=1e-3 * step)
    assert got["level"] == pytest.approx(VH / 4, rel=1e-6)     # halfway up clk's first rise, halved by the DUT


# --- the noise measures: held samples and a density ------------------------------------

def test_sample_reads_the_value_a_window_after_each_edge(waves):
    """The node's value 50 ns after each en fall is L (it steps there and stays): the
    default statistic is their sample standard deviation, the others as for every measure."""
    d = dict(measure="sample", signal="v(node)", at="v(en)", level=MID, edge="fall", window=50 * NS)
    assert one(waves, **d) == pytest.approx(np.std(L, ddof=1), rel=1e-9)
    assert one(waves, **d, stat="mean") == pytest.approx(L.mean(), rel=1e-9)
    assert one(waves, **d, stat="min") == pytest.approx(L.min(), rel=1e-9)
    assert one(waves, **d, stat="max") == pytest.approx(L.max(), rel=1e-9)
    assert one(waves, **d, stat="count") == 4


def _noise_waves(seed=3, n=200_000, dt=10 * NS, sigma=1e-3):
    """White samples of rms sigma every dt (one-sided density 2 sigma^2 dt), a 10 kHz gate of
    50 % duty, and a 1 MHz sine of 2 mV."""
    rng = np.random.default_rng(seed)
    t = np.arange(n) * dt
    return {"time": t, "v(w)": rng.normal(0.0, sigma, n),
            "v(g)": ((t * 1e4) % 1.0 < 0.5).astype(float),
            "v(s)": 2e-3 * np.sin(2 * np.pi * 1e6 * t)}


def test_density_is_one_sided_and_gated():
    """White noise of rms s sampled every dt has the one-sided density 2 s^2 dt; a gate
    open half the time passes half of it; a sine of amplitude A puts A^2/2 into a band
    that holds it (a factor of 2, a two-sided density or a gate ignored fail)."""
    w = _noise_waves()
    d = dict(measure="density", signal="v(w)", f=1e6, band=0.5e6, dt=10 * NS)
    white = 2 * 1e-3 ** 2 * 10 * NS
    assert edges.measure_all(w, {"f": d}, "t")["f"] == pytest.approx(white, rel=0.05)
    assert edges.measure_all(w, {"f": dict(d, gate="v(g)")}, "t")["f"] == pytest.approx(white / 2, rel=0.05)
    band = 50e3
    got = edges.measure_all(w, {"f": dict(d, signal="v(s)", band=band)}, "t")["f"]
    assert got == pytest.approx((2e-3) ** 2 / 2 / (2 * band), rel=0.05)


def test_density_without_a_band_inside_the_record_is_unmeasured():
    w = _noise_waves(n=1000)
    for bad in (dict(f=1e9, band=1e6), dict(f=1.01e6, band=1.0)):    # past Nyquist; no bin in it
        with pytest.raises(SimError, match="nothing to measure"):
            edges.measure_all(w, {"f": dict(measure="density", signal="v(w)", dt=10 * NS, **bad)}, "t")


def test_an_edge_with_too_few_samples_is_unresolved(waves):
    """clk's rises take 2.0-2.3 ns and the samples lie 0.1 ns apart (plus the breakpoints):
    about 16 inside each 10-90 % transition; asking for more than that is an error naming
    the edge, never a value read along a chord."""
    d = dict(measure="rise", signal="v(clk)", low=0.33, high=2.97)
    assert one(waves, **d, points=10) == pytest.approx(one(waves, **d), rel=0)
    with pytest.raises(SimError, match=r"the rise at .* samples inside it, fewer than 40: unresolved"):
        one(waves, **d, points=40)
    with pytest.raises(SimError, match=r"the fall at .* fewer than 100: unresolved"):
        one(waves, **dict(d, measure="fall"), points=100)


def test_a_hann_taper_keeps_the_white_level_and_stops_the_leak():
    """taper: hann divides out its power mean, so white noise reads the same density; a
    strong slow ramp (a low-frequency component far below the band) leaks into a band at
    1 MHz through the untapered record's sidelobes and not through the tapered one's;
    an unknown taper is refused by the declaration check."""
    w = _noise_waves()
    d = dict(measure="density", signal="v(w)", f=1e6, band=0.5e6, dt=10 * NS)
    white = 2 * 1e-3 ** 2 * 10 * NS
    assert edges.measure_all(w, {"f": dict(d, taper="hann")}, "t")["f"] == pytest.approx(white, rel=0.05)
    t = w["time"]
    slow = dict(w, **{"v(w)": w["v(w)"] * 1e-3 + 1.0 * np.sin(2 * np.pi * 2e3 * t)})
    plain = edges.measure_all(slow, {"f": d}, "t")["f"]
    hann = edges.measure_all(slow, {"f": dict(d, taper="hann")}, "t")["f"]
    assert hann == pytest.approx(white * 1e-6, rel=0.1) and plain > 10 * hann
    with pytest.raises(SpecError, match="taper"):
        edges.check({"f": dict(d, taper="blackman")}, "t")


# --- the chopped noise computed from the circuit: frame_noise, chopped, superposed --------

US = 1e-6


def _held_response(tau=3 * US, amp=2.0, t0=1 * US, dt=10 * NS, span=40 * US):
    """A response to a unit level: amp for tau from t0, then 0 (a level held by a switch)."""
    t = np.arange(0.0, span, dt)
    return t, np.where((t >= t0) & (t < t0 + tau), amp, 0.0)


def test_frame_noise_is_the_density_of_fresh_levels_every_frame():
    """A level per frame of unit variance held tau through a gain amp gives the one-sided
    density 2 amp^2 tau^2 sinc^2(f tau)/T; two inputs add in power; the same levels drawn at
    random and measured by `density` agree (a two-sided density, a missing input or a
    swapped T and tau fail)."""
    T, tau, amp, t0 = 16 * US, 3 * US, 2.0, 1 * US
    t, h = _held_response(tau, amp, t0)
    w = {"time": t, "v(hp)": h, "v(hn)": 0 * h}
    d = dict(measure="frame_noise", a="v(hp)", b="v(hn)", period=T, f=100e3, band=50e3, after=t0)
    got = edges.measure_all(w, {"x": d}, "t")["x"]
    f = np.arange(50e3, 150e3 + 1, 1e3)
    want = np.mean(2 * amp ** 2 * tau ** 2 * np.sinc(f * tau) ** 2 / T)
    assert got == pytest.approx(want, rel=0.01)
    both = edges.measure_all(dict(w, **{"v(hn)": h}), {"x": d}, "t")["x"]
    assert both == pytest.approx(2 * got, rel=1e-9)
    # the same levels at random: 400 frames, the record's density from the `density` measure
    rng = np.random.default_rng(5)
    dt = 20 * NS
    n_f = 400
    tr = np.arange(0.0, n_f * T, dt)
    levels = rng.normal(0.0, 1.0, n_f)
    y = amp * levels[(tr // T).astype(int)] * ((tr % T) < tau)
    rec = edges.measure_all({"time": tr, "v(y)": y}, {"x": dict(measure="density", signal="v(y)", f=100e3,
                                                                band=50e3, dt=dt)}, "t")["x"]
    assert rec == pytest.approx(want, rel=0.15)


def test_frame_noise_refuses_a_response_that_has_not_died_out():
    """A response still at its peak at the record's end is a record too short for the level's
    whole effect: an error, never a density of the part that fits."""
    t, h = _held_response(tau=100 * US, span=40 * US)
    w = {"time": t, "v(hp)": h, "v(hn)": h}
    d = dict(measure="frame_noise", a="v(hp)", b="v(hn)", period=16 * US, f=100e3, band=50e3, after=1 * US)
    with pytest.raises(SimError, match="has not died out"):
        edges.measure_all(w, {"x": d}, "t")
    t, h = _held_response()
    with pytest.raises(SimError, match="v\\(hn\\) has not died out"):
        edges.measure_all({"time": t, "v(hp)": h, "v(hn)": 0 * h + 1.0}, {"x": d}, "t")
    with pytest.raises(SimError, match="neither response"):
        edges.measure_all({"time": t, "v(hp)": 0 * h, "v(hn)": 0 * h}, {"x": d}, "t")


def _pattern(T=16 * US, half=0.5 * US, rest=0, span=40 * US, dt=5 * NS):
    """a high in the first half of each chopper period, b in the second; the first `rest`
    periods of each frame T neither (a demodulator that rests)."""
    t = np.arange(0.0, span, dt)
    ph = (t % (2 * half)) < half
    on = (t % T) >= rest * 2 * half
    return t, (ph & on).astype(float), (~ph & on).astype(float)


def _spectrum(shape):
    f = np.logspace(3, 8, 2001)
    return {"frequency": f, "onoise_spectrum": np.sqrt(shape(f))}


@pytest.mark.parametrize("rest", [0, 1])
def test_chopped_white_noise_keeps_its_density(rest):
    """m(t) = +-1 times white noise S0 gives S0 at baseband (the power of m is 1); a pattern
    that rests a share r of the frame passes (1 - r) S0, divided by (1 - r)^2 as the
    demodulator's output follows the baseband there: S0/(1 - r)."""
    t, a, b = _pattern(rest=rest)
    S0 = 4e-16
    w = {"time": t, "v(pa)": a, "v(pb)": b}
    d = dict(measure="chopped", signal="onoise_spectrum", file="n.raw", a="v(pa)", b="v(pb)", level=0.5,
             period=16 * US, f=127e3, band=123e3, after=16 * US)
    got = edges.measure_all(w, {"x": d}, "t", load=lambda name: _spectrum(lambda f: S0 + 0 * f))["x"]
    r = rest * 1 * US / (16 * US)
    assert got == pytest.approx(S0 / (1 - r), rel=0.01)


def test_chopped_brings_the_chopper_band_down_by_the_square_waves_harmonics():
    """Noise only around 1 MHz (0.6-1.4 MHz): a +-1 square wave at 1 MHz brings it to
    baseband through c_1 and c_-1, |c_1|^2 = 4/pi^2 each: 8/pi^2 S0 (a one-sided sum taken
    once, a missing harmonic or a pattern read as 0/1 instead of -1/+1 fail)."""
    t, a, b = _pattern()
    S0 = 1e-16
    w = {"time": t, "v(pa)": a, "v(pb)": b}
    d = dict(measure="chopped", signal="onoise_spectrum", file="n.raw", a="v(pa)", b="v(pb)", level=0.5,
             period=16 * US, f=127e3, band=123e3, after=16 * US)
    peak = _spectrum(lambda f: np.where((f > 0.6e6) & (f < 1.4e6), S0, S0 * 1e-9))
    got = edges.measure_all(w, {"x": d}, "t", load=lambda name: peak)["x"]
    assert got == pytest.approx(8 / np.pi ** 2 * S0, rel=0.02)
    with pytest.raises(SimError, match="could not be read"):
        edges.measure_all(w, {"x": d}, "t", load=lambda name: (_ for _ in ()).throw(OSError("gone")))
    with pytest.raises(SimError, match="no 'frequency' scale"):
        edges.measure_all(w, {"x": d}, "t", load=lambda name: {"time": t, "onoise_spectrum": a})


def test_superposed_is_the_density_of_the_levels_through_the_responses():
    """A record's own levels (each source steps by the frame's level and keeps it) through the
    responses: the same as building the record by hand and measuring it with `density`; a
    and b swapped (levels on the wrong input) differ when the responses do, and the running
    sums read as levels (no difference taken) differ too."""
    T, t0, dt = 16 * US, 1 * US, 20 * NS
    th, hp = _held_response(tau=3 * US, amp=2.0, t0=t0, dt=dt)
    hn = np.where((th >= t0) & (th < t0 + 8 * US), -0.5, 0.0)
    rng = np.random.default_rng(2)
    n_f = 6
    tr = np.arange(0.0, n_f * T + 4 * US, dt)
    lp, ln = rng.normal(0, 1e-3, n_f + 1), rng.normal(0, 1e-3, n_f + 1)
    # the sources step by each frame's level and keep it: their running sums
    k = np.clip(((tr - t0) // T).astype(int), 0, n_f)
    inside = tr >= t0
    kp, kn = np.where(inside, np.cumsum(lp)[k], 0.0), np.where(inside, np.cumsum(ln)[k], 0.0)
    y = np.zeros(len(tr))
    for j in range(n_f + 1):
        y += lp[j] * np.interp(tr - j * T, th, hp, left=0, right=0) + ln[j] * np.interp(tr - j * T, th, hn, left=0, right=0)
    dens = dict(f=127e3, band=123e3, dt=dt, taper="hann")
    want = edges.measure_all({"time": tr, "v(y)": y}, {"x": dict(measure="density", signal="v(y)", after=4 * US, **dens)},
                             "t")["x"]
    w = {"time": tr, "v(ktp)": kp, "v(ktn)": kn}
    resp = {"time": th, "hp": hp, "hn": hn}
    d = dict(measure="superposed", file="resp:resp.raw", a="hp", b="hn", ka="v(ktp)", kb="v(ktn)", after=t0,
             period=T, skip=4 * US, **dens)
    got = edges.measure_all(w, {"x": d}, "t", load=lambda name: resp)["x"]
    assert got == pytest.approx(want, rel=1e-3)
    swapped = edges.measure_all(w, {"x": dict(d, a="hn", b="hp")}, "t", load=lambda name: resp)["x"]
    assert abs(swapped - want) > 0.2 * want
    held = {"time": tr, "v(ktp)": np.where(inside, lp[k], 0.0), "v(ktn)": np.where(inside, ln[k], 0.0)}
    assert abs(edges.measure_all(held, {"x": d}, "t", load=lambda name: resp)["x"] - want) > 0.2 * want
