"""The edge kind of measurement: figures read from a transient's waveforms.

A block's own bench (blocks/<block>/bench/<bench>.ctl) runs a transistor-level transient
and writes an ascii raw file (`set filetype=ascii`, `write tran.raw v(clk) i(vs) ...`);
the figures are then read here, in one place, from the waveforms, so that every block
measures a period, a non-overlap or an injected charge the same way. The block declares
them in its block.yaml:

    edges:
      tran:                      # the bench whose deck writes the raw file
        raw: tran.raw
        figures:
          period_ns: {measure: period, signal: v(clk), level: 1.65, scale: 1.0e+9}
          duty_min: {measure: duty, signal: v(p1), level: 1.65, stat: min}
          nonoverlap_ns: {measure: nonoverlap, a: v(p1), b: v(p2), level: 1.65, scale: 1.0e+9}
          qinj_fc: {measure: charge, signal: i(vs), at: v(en), level: 1.65, edge: fall,
                    before: 2.0e-9, window: 100.0e-9, stat: maxabs, scale: 1.0e+15}

Signals are named as ngspice writes them (`v(clk)`, `i(vs)`; case does not matter).
Times are in seconds, voltages in volts, currents in amperes. A crossing of `level` is
placed by linear interpolation between the two samples around it; a rise is a step from
below `level` to at-or-above it, a fall the reverse.

Each measure gives one value per edge, cycle or transition, in time order; `stat` folds
them into the figure:

  period      signal, level              time between successive rises            (mean)
  duty        signal, level              per full cycle (rise to next rise): the
                                         high time over the period                 (mean)
  nonoverlap  a, b, level                two active-high phases: for each fall of a
                                         the time to the next rise of b, for each
                                         fall of b the time to the next rise of a;
                                         where both are high at once, minus the
                                         duration of that overlap instead           (min)
  delay       a, b, level (or level_a    for each edge_a of a, the time to the next
              and level_b), edge_a,      edge_b of b                               (max)
              edge_b (rise|fall)
  rise        signal, low, high;         per transition, time from crossing low to
              points                     crossing high (absolute voltages); with
                                         `points`, a transition with fewer samples
                                         inside it is an error (an unresolved edge) (max)
  fall        signal, low, high; points  per transition, time from high to low     (max)
  count       signal, marker, level      rises of signal between successive rises
                                         of marker (e.g. clocks between resets)    (min)
  width       signal, level,             pulse widths: rise to fall (high) or fall
              polarity (high|low)        to rise (low); polarity defaults to high  (min)
  charge      signal (a current), at,    per edge of `at`, the integral of signal
              level, edge (rise|fall),   over [t_edge - before, t_edge + window]
              before, window (s)         (coulomb): the whole edge, from before it
                                         starts until it has settled; integrating
                                         from the level's crossing leaves out the
                                         part of the edge below it (about half)    (maxabs)
  balance     a, b, marker, level        per interval between successive rises of
                                         marker (a frame), |sum of a's high times -
                                         sum of b's| over their total, each high
                                         time cut at the frame's ends: the share of
                                         a DC that two alternating phases pass      (max)
  level       signal, t                  the value at time t                       (first)
  sample      signal, at, level, edge,   per edge of `at`, the signal a window after
              window (s)                 it (a held sample)                         (std)
  density     signal, f, band, dt (s);   one-sided power density (V^2/Hz) of the
              gate (a waveform, high     signal less its mean, times 1 where `gate`
              at or above level)         is high and 0 elsewhere (no gate: 1), the
                                         record resampled every dt after `after`,
                                         averaged over f - band .. f + band: what a
                                         chopper at f brings down to baseband       (first)
  frame_noise a, b, period, f, band       two responses of a linear periodically clocked
                                         circuit to a unit level held over one frame
                                         (each from `after`, the level's start): the
                                         one-sided density 2 (|A(f)|^2 + |B(f)|^2) / period
                                         of a fresh random level of unit variance on each
                                         input every frame, averaged over f +- band (A, B
                                         the Fourier transforms of the responses). Each
                                         response must have died out by the record's end:
                                         its rms over its last tenth under 1 % of its
                                         peak, else an error (the record is too short) (first)
  chopped     signal (a density, V/rtHz, one-sided noise density of a stationary
              vs frequency, in `file`),  signal multiplied by a periodic pattern m(t):
              a, b, level, period, f,    +1 where a is high, -1 where b is, 0 where
              band                       neither (one period from `after`); the sum
                                         over the pattern's Fourier series,
                                         sum_n |c_n|^2 S(|f - n/period|), averaged over
                                         f +- band and divided by (1 - r)^2, r the share
                                         of the period where neither is high (a
                                         demodulator whose output follows the baseband
                                         there, as a low-pass's output does)         (first)
  superposed  a, b (responses as in      a record's own random levels through the
              frame_noise, in `file`),   responses: sources ka, kb (this bench's waves)
              ka, kb, file, period, f,   that step once a frame and keep their value,
              band, dt; taper, skip      frame k's level the step (mid-frame k less
                                         mid-frame k - 1, frame k from after + k period);
                                         sum_k ka_k a(t - k period) + kb_k b(...), its
                                         density as `density` reads one (from `skip`):
                                         what the record's levels alone give        (first)
  settle      signal, at, level, edge,   per edge of `at`, the time from the edge to
              band, window (s)           the last moment the signal is farther than
                                         band from its value at t_edge + window
                                         (0 when it never leaves the band)          (max)
  step        signal, at, level, edge,   per edge of `at`, the signal at t_edge +
              before, window (s)         window minus the signal at t_edge - before
                                         (what an edge left on a node: a held
                                         charge, a kick)                           (maxabs)

Every measure also takes
  after   (s) ignore edges (and cycles, transitions, overlaps) before this time: start-up
  file    another raw file of the run that holds `signal` (chopped: the spectrum;
          superposed: the record): `name.raw` in the same run folder, or `bench:name.raw`,
          the run of another bench of the block at the same corner and view
  stat    min | max | mean | maxabs (the largest magnitude, >= 0) | first | last |
          count (how many values there were) | std (their sample standard deviation)
  scale   the result is multiplied by it (1.0e+9 for ns, 1.0e+15 for fC: YAML wants the exponent signed); default 1

An edge with nothing after it before the run ends (the last fall of a with no rise of b
after it, a charge window that runs past the end) gives no value: the run simply stopped.
A signal not in the raw file, or a measurement left with no value at all, is an error
(pavo.ngspice.SimError) naming the figure and why: never a silent pass, never NaN.
"""
import math
from collections import namedtuple

from .ngspice import SimError


class _Numpy:
    """numpy, imported at the first measurement: checking a declaration (every run of the
    CLI checks every block's) needs none of it, and the import is most of a gate call's time."""

    def __getattr__(self, name):
        import numpy
        globals()["np"] = numpy
        return getattr(numpy, name)


np = _Numpy()


class NoEdges(SimError):
    """A waveform that gave nothing to measure: the circuit did not do what the figure reads
    (no reset, no second phase). For a clean block an error like any failed run; a planted
    fault that stops the circuit this way is caught by it (tests/faults)."""
from .schema import SpecError, number

EDGES = ("rise", "fall")
POLARITIES = ("high", "low")
STATS = ("min", "max", "mean", "maxabs", "first", "last", "count", "std")

# every argument any measure takes, and what it must be
# a density's record taper: none (the record as cut), or hann: a steep spectrum (a servo's
# high-pass, 1/f^2 below it) leaks through the rectangular window's sidelobes into a band
# far above it; the Hann window's fall off faster (its power mean normalises the density)
TAPERS = ("none", "hann")
ARGS = {"signal": str, "a": str, "b": str, "at": str, "marker": str,
        "level": number, "level_a": number, "level_b": number, "low": number, "high": number,
        "t": number, "window": number, "after": number, "scale": number, "band": number, "before": number,
        "f": number, "dt": number, "gate": str, "points": number,
        "edge": EDGES, "edge_a": EDGES, "edge_b": EDGES, "polarity": POLARITIES, "stat": STATS,
        "taper": TAPERS, "period": number, "file": str, "ka": str, "kb": str, "skip": number}
COMMON = ("after", "stat", "scale", "file")

Measure = namedtuple("Measure", "required optional stat fn")


# --- reading the waves ---------------------------------------------------------------

def _wave(waves, name, where):
    """(time, values) of the vector `name`; ngspice lowercases its names."""
    lower = {k.lower(): k for k in waves}
    if name not in waves and name.lower() not in lower:
        raise SimError(f"{where}: no vector '{name}' in the raw file (it has: {', '.join(waves)})")
    if "time" not in lower:
        raise SimError(f"{where}: the raw file has no 'time' vector: not a transient")
    t = np.asarray(waves[lower["time"]], dtype=float)
    y = np.asarray(waves[name if name in waves else lower[name.lower()]], dtype=float)
    return t, y


def crossings(t, y, level):
    """(rise times, fall times) of y through level, linearly interpolated. A rise goes from
    below level to at-or-above it; rises and falls therefore alternate."""
    above = y >= level
    i = np.nonzero(above[1:] != above[:-1])[0]            # the sample before each crossing
    tc = t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    rising = above[i + 1]
    return tc[rising], tc[~rising]


def _edges(waves, name, level, edge, where, after):
    t, y = _wave(waves, name, where)
    r, f = crossings(t, y, level)
    e = r if edge == "rise" else f
    return e[e >= after]


def _next(times, after_each):
    """For each time in after_each, the first of `times` at or after it (NaN when none)."""
    k = np.searchsorted(times, after_each, side="left")
    out = np.full(len(after_each), np.nan)
    ok = k < len(times)
    out[ok] = times[k[ok]]
    return out


def _high_intervals(t, y, level):
    """(starts, ends) of the runs where y >= level; a run that starts or ends high is cut
    at the ends of the record (a phase still high at the end overlaps until the end)."""
    r, f = crossings(t, y, level)
    starts = np.concatenate(([t[0]], r)) if y[0] >= level else r
    ends = np.concatenate((f, [t[-1]])) if y[-1] >= level else f
    return starts, ends


def _is_high(intervals, times):
    """For each time, whether it falls inside one of the (sorted, disjoint) intervals."""
    starts, ends = intervals
    k = np.searchsorted(starts, times, side="left") - 1     # started strictly before
    return (k >= 0) & (ends[np.maximum(k, 0)] >= times) if len(starts) else np.zeros(len(times), bool)


# --- the measures: each returns its values in time order -----------------------------

def _period(waves, d, where, after):
    # rise to rise: a duty-cycle error or a slow fall does not move it
    r = _edges(waves, d["signal"], d["level"], "rise", where, after)
    return np.diff(r)


def _duty(waves, d, where, after):
    # per full cycle, so a start-up half cycle or a truncated last one never counts
    t, y = _wave(waves, d["signal"], where)
    r, f = crossings(t, y, d["level"])
    r, f = r[r >= after], f[f >= after]
    out = []
    for r0, r1 in zip(r[:-1], r[1:]):
        fall = f[(f > r0) & (f < r1)]                     # exactly one: crossings alternate
        out.append((fall[0] - r0) / (r1 - r0))
    return np.array(out)


def _nonoverlap(waves, d, where, after):
    # Two active-high phases must never be high together (a switched-capacitor charge
    # would leak through both switches). The margin on each side is the fall of one to the
    # next rise of the other; when they do overlap, the figure is minus the overlap time,
    # so a limit "nonoverlap >= x" fails on it rather than reading a gap a cycle later.
    level = d["level"]
    ta, ya = _wave(waves, d["a"], where)
    tb, yb = _wave(waves, d["b"], where)
    ra, fa = crossings(ta, ya, level)
    rb, fb = crossings(tb, yb, level)
    ia, ib = _high_intervals(ta, ya, level), _high_intervals(tb, yb, level)
    times, values = [], []
    for falls, other_rises, other_high in ((fa, rb, ib), (fb, ra, ia)):
        falls = falls[falls >= after]
        falls = falls[~_is_high(other_high, falls)]       # the other phase still high: an overlap, below
        gap = _next(other_rises, falls) - falls
        ok = ~np.isnan(gap)
        times += list(falls[ok])
        values += list(gap[ok])
    # the overlaps: intersections of the two phases' high runs (both lists sorted)
    (sa, ea), (sb, eb) = ia, ib
    i = j = 0
    while i < len(sa) and j < len(sb):
        s, e = max(sa[i], sb[j], after), min(ea[i], eb[j])
        if e > s:
            times.append(e)
            values.append(-(e - s))
        if ea[i] < eb[j]:
            i += 1
        else:
            j += 1
    return np.array(values)[np.argsort(times, kind="stable")]


def _delay(waves, d, where, after):
    la = d.get("level_a", d.get("level"))
    lb = d.get("level_b", d.get("level"))
    ea = _edges(waves, d["a"], la, d["edge_a"], where, after)
    eb = _edges(waves, d["b"], lb, d["edge_b"], where, -np.inf)
    dt = _next(eb, ea) - ea
    return dt[~np.isnan(dt)]


def _transition(waves, d, where, after, rising):
    # 10-90 style: from the first threshold to the second without going back across the
    # first; a glitch that turns back before the second threshold is not a transition
    t, y = _wave(waves, d["signal"], where)
    lo_r, lo_f = crossings(t, y, d["low"])
    hi_r, hi_f = crossings(t, y, d["high"])
    start, end, back = (lo_r, hi_r, lo_f) if rising else (hi_f, lo_f, hi_r)
    start = start[start >= after]
    t_end, t_back = _next(end, start), _next(back, start)
    ok = ~np.isnan(t_end) & (np.isnan(t_back) | (t_end < t_back))
    if "points" in d:
        # an edge drawn by too few samples reads slow (the crossings interpolated along a
        # chord of a curve): the transient must limit its step so that each has enough
        inside = np.searchsorted(t, t_end[ok], side="left") - np.searchsorted(t, start[ok], side="right")
        thin = np.nonzero(inside < d["points"])[0]
        if len(thin):
            k = thin[0]
            raise SimError(f"{where}: the {'rise' if rising else 'fall'} at {start[ok][k]:.6g} s has "
                           f"{inside[k]} samples inside it, fewer than {d['points']:g}: unresolved")
    return t_end[ok] - start[ok]


def _rise(waves, d, where, after):
    return _transition(waves, d, where, after, True)


def _fall(waves, d, where, after):
    return _transition(waves, d, where, after, False)


def _count(waves, d, where, after):
    # clocks between successive markers (resets, frame starts): a divider or counter
    # that skips or adds a clock shows here as an off-by-one
    s = _edges(waves, d["signal"], d["level"], "rise", where, after)
    m = _edges(waves, d["marker"], d["level"], "rise", where, after)
    return np.array([np.count_nonzero((s >= m0) & (s < m1)) for m0, m1 in zip(m[:-1], m[1:])], dtype=float)


def _width(waves, d, where, after):
    t, y = _wave(waves, d["signal"], where)
    r, f = crossings(t, y, d["level"])
    start, end = (r, f) if d.get("polarity", "high") == "high" else (f, r)
    start = start[start >= after]
    stop = _next(end, start)
    ok = ~np.isnan(stop)
    return stop[ok] - start[ok]


def _integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1], the ends interpolated linearly."""
    inside = (t > t0) & (t < t1)
    x = np.concatenate(([t0], t[inside], [t1]))
    v = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(x)) / 2)


def _charge(waves, d, where, after):
    # charge an edge draws or injects: the current integrated from `before` the edge's
    # crossing of `level` (a gate starts to draw charge as soon as its edge starts, well
    # below mid-rail) until a window after it, long enough for the transient to settle,
    # short enough to exclude the next edge
    t, i = _wave(waves, d["signal"], where)
    e = _edges(waves, d["at"], d["level"], d["edge"], where, after)
    b, w = d["before"], d["window"]
    return np.array([_integral(t, i, te - b, te + w) for te in e if te - b >= t[0] and te + w <= t[-1]])


def _balance(waves, d, where, after):
    # a chopper's demodulator passes the share |sum a - sum b| / (sum a + sum b) of any DC
    # at its input over a frame: the two phases must conduct for the same total time
    # between two resets, whatever the count or width of their pulses
    level = d["level"]
    ta, ya = _wave(waves, d["a"], where)
    tb, yb = _wave(waves, d["b"], where)
    m = _edges(waves, d["marker"], level, "rise", where, after)
    ia, ib = _high_intervals(ta, ya, level), _high_intervals(tb, yb, level)

    def high(intervals, t0, t1):
        s, e = intervals
        return float(np.sum(np.clip(np.minimum(e, t1) - np.maximum(s, t0), 0.0, None)))
    out = []
    for m0, m1 in zip(m[:-1], m[1:]):
        sa, sb = high(ia, m0, m1), high(ib, m0, m1)
        if sa + sb > 0:
            out.append(abs(sa - sb) / (sa + sb))
    return np.array(out)


def _level(waves, d, where, after):
    t, y = _wave(waves, d["signal"], where)
    if not t[0] <= d["t"] <= t[-1]:
        raise SimError(f"{where}: t = {d['t']:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    return np.array([np.interp(d["t"], t, y)])


def _settle(waves, d, where, after):
    # a switch's or a reset's settling: how long after the edge the node is still farther
    # than `band` from where it ends up (its value a window later, before the next edge)
    t, y = _wave(waves, d["signal"], where)
    out = []
    for te in _edges(waves, d["at"], d["level"], d["edge"], where, after):
        t1 = te + d["window"]
        if t1 > t[-1]:
            continue
        final = np.interp(t1, t, y)
        inside = (t > te) & (t < t1)
        x = np.concatenate(([te], t[inside]))
        v = np.concatenate(([np.interp(te, t, y)], y[inside]))
        far = np.nonzero(np.abs(v - final) > d["band"])[0]
        if len(far) == 0:
            out.append(0.0)
            continue
        k = far[-1]
        # the band's crossing between the last far sample and the next one, interpolated
        xn, vn = (x[k + 1], v[k + 1]) if k + 1 < len(x) else (t1, final)
        edge = final + np.sign(v[k] - final) * d["band"]
        out.append(x[k] + (edge - v[k]) * (xn - x[k]) / (vn - v[k]) - te if vn != v[k] else x[k] - te)
    return np.array(out)


def _step(waves, d, where, after):
    # what an edge leaves on a node: its value a window after the edge against its value
    # just before it (a charge held on a floating node, a reset's kick)
    t, y = _wave(waves, d["signal"], where)
    e = _edges(waves, d["at"], d["level"], d["edge"], where, after)
    e = e[(e - d["before"] >= t[0]) & (e + d["window"] <= t[-1])]
    return np.interp(e + d["window"], t, y) - np.interp(e - d["before"], t, y)


def _sample(waves, d, where, after):
    # what a switch leaves held on a node: its value a window after the edge that opens it
    t, y = _wave(waves, d["signal"], where)
    e = _edges(waves, d["at"], d["level"], d["edge"], where, after)
    e = e[e + d["window"] <= t[-1]]
    return np.interp(e + d["window"], t, y)


def _density(waves, d, where, after):
    # one-sided density 2 |Y(f)|^2 / T of the record y (its mean over the gate removed: the
    # density of what varies), y zero outside the gate; Y by an FFT of the record resampled
    # every dt, tapered (taper: hann; its power mean divided out) or not, and padded to twice
    # its length (bins every 1/(2 T)), averaged over the band
    t, y = _wave(waves, d["signal"], where)
    dt = d["dt"]
    tu = np.arange(max(after, t[0]), t[-1], dt)
    if len(tu) < 4 or 1 / (2 * dt) <= d["f"] + d["band"]:
        return np.array([])
    yu = np.interp(tu, t, y)
    if "gate" in d:
        tg, g = _wave(waves, d["gate"], where)
        on = np.interp(tu, tg, g) >= d.get("level", 0.5)
    else:
        on = np.ones(len(tu), bool)
    if not on.any():
        return np.array([])
    yu = np.where(on, yu - yu[on].mean(), 0.0)
    span = len(tu) * dt
    w = np.hanning(len(tu)) if d.get("taper") == "hann" else np.ones(len(tu))
    spec = np.fft.rfft(yu * w, 2 * len(tu)) * dt
    fr = np.fft.rfftfreq(2 * len(tu), dt)
    band = (fr >= d["f"] - d["band"]) & (fr <= d["f"] + d["band"])
    if not band.any():
        return np.array([])
    return np.array([float(np.mean(2 * np.abs(spec[band]) ** 2 / span) / np.mean(w ** 2))])


def _fourier(t, y, freqs):
    """The Fourier transform integral of y(t) at each frequency (trapezoid rule)."""
    ph = np.exp(-2j * np.pi * np.outer(freqs, t))
    w = np.empty(len(t))
    w[1:-1] = (t[2:] - t[:-2]) / 2
    w[0], w[-1] = (t[1] - t[0]) / 2, (t[-1] - t[-2]) / 2
    return ph @ (y * w)


def _band(d):
    # 1 kHz steps (or a 200th of the band, the finer): the densities here are smooth over
    # 1/(record length), some tens of kHz
    step = min(1e3, 2 * d["band"] / 200)
    return np.arange(max(d["f"] - d["band"], step), d["f"] + d["band"] + step / 2, step)


def _frame_noise(waves, d, where, after):
    # a level D_k per input and frame, independent, unit variance: the output is
    # sum_k D_k h(t - k T), whose time-averaged one-sided density is 2 |H(f)|^2 / T per input
    freqs, total, peaks = _band(d), 0.0, []
    for name in (d["a"], d["b"]):
        t, y = _wave(waves, name, where)
        keep = t >= after
        t, y = t[keep], y[keep]
        if len(t) < 4:
            return np.array([])
        # rms, not the largest sample: the runs' chopper edges leave single-sample spikes in
        # their difference (some % of the peak on an extracted netlist) that carry no power
        tail = np.sqrt(np.mean(y[t >= t[-1] - (t[-1] - t[0]) / 10] ** 2))
        peaks.append(np.max(np.abs(y)))
        if tail > 0.01 * peaks[-1]:
            raise SimError(f"{where}: the response {name} has not died out by the record's end "
                           f"({tail:.3g} rms over its last tenth against a peak of "
                           f"{peaks[-1]:.3g}): the record is too short for its level's whole effect")
        total = total + np.abs(_fourier(t, y, freqs)) ** 2
    if not max(peaks) > 0:
        # one input may do nothing; neither doing anything is a bench whose levels never
        # reached the circuit, not a circuit free of the noise
        raise SimError(f"{where}: neither response ({d['a']}, {d['b']}) moves: the levels reached nothing")
    return np.array([float(np.mean(2 * total / d["period"]))])


def _spectrum(d, where):
    """(frequencies, density) of `signal` in the measure's `file`, a frequency-domain raw."""
    fw = d.get("_file")
    lower = {k.lower(): k for k in (fw or {})}
    if not fw or "frequency" not in lower or d["signal"].lower() not in lower:
        raise SimError(f"{where}: {d.get('file', 'the bench raw file')} has no 'frequency' scale with a "
                       f"vector '{d['signal']}' (it has: {', '.join(fw or {})})")
    fs = np.asarray(fw[lower["frequency"]], dtype=float)
    if len(fs) < 2 or np.any(np.diff(fs) <= 0) or fs[0] <= 0:
        raise SimError(f"{where}: {d['file']} has no rising positive frequency scale")
    return fs, np.asarray(fw[lower[d["signal"].lower()]], dtype=float)


def _superposed(waves, d, where, after):
    # a record's own random levels through the responses a, b to a unit level (in `file`, each
    # from `after`, the level's start in frame 0): each source (ka, kb, this bench's waves)
    # steps once a frame and keeps its value (a reset takes each level's effect away), so
    # frame k's level is its step, mid-frame k less mid-frame k - 1;
    # y(t) = sum_k ka_k a(t - k T) + kb_k b(t - k T), and its density as `density` reads one
    fw = d.get("_file")
    if not fw:
        raise SimError(f"{where}: superposed needs the responses' file (file:)")
    T = d["period"]
    tr, ka = _wave(waves, d["ka"], where)
    _, kb = _wave(waves, d["kb"], where)
    dt = d["dt"]
    tu = np.arange(tr[0], tr[-1], dt)
    y = np.zeros(len(tu))
    for name, lev in ((d["a"], ka), (d["b"], kb)):
        th, h = _wave(fw, name, where)
        h = np.where(th >= after, h, 0.0)
        before = lev[0]
        for k in range(int((tr[-1] - after) // T) + 1):
            now = np.interp(after + k * T + T / 2, tr, lev)
            level, before = now - before, now
            if level:
                y += level * np.interp(tu - k * T, th, h, left=0.0, right=0.0)
    return _density({"time": tu, "y": y}, {**d, "signal": "y"}, where, d.get("skip", 0.0))


def _chopped(waves, d, where, after):
    # the demodulator multiplies a stationary noise x (one-sided density S) by the frame's
    # periodic pattern m; the baseband density of m x is sum_n |c_n|^2 S(|f - n/T|)
    t, ya = _wave(waves, d["a"], where)
    _, yb = _wave(waves, d["b"], where)
    T = d["period"]
    if t[-1] < after + T:
        return np.array([])
    n_s = 1 << 14
    tu = after + np.arange(n_s) * (T / n_s)
    m = ((np.interp(tu, t, ya) >= d["level"]).astype(float)
         - (np.interp(tu, t, yb) >= d["level"]).astype(float))
    rest = float(np.mean(m == 0))
    c = np.fft.fft(m) / n_s                      # c[n] (n >= 0) and c[n_s - n] = c[-n]
    fs, dens = _spectrum(d, where)
    n_max = min(int(fs[-1] * T), n_s // 2 - 1)
    n = np.arange(-n_max, n_max + 1)
    w = np.abs(c[n % n_s]) ** 2
    lf, ls = np.log(fs), np.log(np.asarray(dens, dtype=float) ** 2)
    out = []
    for f in _band(d):
        fo = np.clip(np.abs(f - n / T), fs[0], fs[-1])     # below the first point: its value
        out.append(np.sum(w * np.exp(np.interp(np.log(fo), lf, ls))))
    return np.array([float(np.mean(out)) / (1 - rest) ** 2])


MEASURES = {
    "period": Measure(("signal", "level"), (), "mean", _period),
    "duty": Measure(("signal", "level"), (), "mean", _duty),
    "nonoverlap": Measure(("a", "b", "level"), (), "min", _nonoverlap),
    "delay": Measure(("a", "b", "edge_a", "edge_b"), ("level", "level_a", "level_b"), "max", _delay),
    "rise": Measure(("signal", "low", "high"), ("points",), "max", _rise),
    "fall": Measure(("signal", "low", "high"), ("points",), "max", _fall),
    "count": Measure(("signal", "marker", "level"), (), "min", _count),
    "width": Measure(("signal", "level"), ("polarity",), "min", _width),
    "charge": Measure(("signal", "at", "level", "edge", "before", "window"), (), "maxabs", _charge),
    "balance": Measure(("a", "b", "marker", "level"), (), "max", _balance),
    "level": Measure(("signal", "t"), (), "first", _level),
    "sample": Measure(("signal", "at", "level", "edge", "window"), (), "std", _sample),
    "density": Measure(("signal", "f", "band", "dt"), ("gate", "level", "taper"), "first", _density),
    "frame_noise": Measure(("a", "b", "period", "f", "band"), (), "first", _frame_noise),
    "chopped": Measure(("signal", "file", "a", "b", "level", "period", "f", "band"), (), "first", _chopped),
    "superposed": Measure(("a", "b", "ka", "kb", "file", "period", "f", "band", "dt"), ("taper", "skip"), "first", _superposed),
    "settle": Measure(("signal", "at", "level", "edge", "band", "window"), (), "max", _settle),
    "step": Measure(("signal", "at", "level", "edge", "before", "window"), (), "maxabs", _step),
}


# --- declaration check ---------------------------------------------------------------

def _at(where, *keys):
    """`where` is the file, optionally followed by ': ' and the path down to the figures
    (`blocks/clk/block.yaml: edges.tran.figures`); the keys are appended to it."""
    return where + ("." if ": " in where else ": ") + ".".join(keys)


def check(figures, where):
    """Validate a declaration {figure: {measure: ..., ...}} statically; SpecError naming
    `where`, the figure and the field."""
    if not isinstance(figures, dict) or not figures:
        raise SpecError(f"{where}: expected a mapping of figures, got {figures!r}")
    for name, d in figures.items():
        if not isinstance(d, dict):
            raise SpecError(f"{_at(where, str(name))}: expected a mapping, got {d!r}")
        m = d.get("measure")
        if m not in MEASURES:
            raise SpecError(f"{_at(where, str(name), 'measure')}: {m!r} is not one of {', '.join(MEASURES)}")
        spec = MEASURES[m]
        known = ("measure",) + spec.required + spec.optional + COMMON
        for key, v in d.items():
            at = _at(where, str(name), str(key))
            if key not in known:
                raise SpecError(f"{at}: unknown argument of '{m}' (known: {', '.join(known[1:])})")
            kind = ARGS.get(key)
            if v is None:
                raise SpecError(f"{at}: no value")
            if isinstance(kind, tuple) and v not in kind:
                raise SpecError(f"{at}: {v!r} is not one of {', '.join(kind)}")
            if kind is str and not isinstance(v, str):
                raise SpecError(f"{at}: expected a vector name (a string), got {v!r}")
            if kind is number and not (number(v) and math.isfinite(v)):
                hint = " (YAML reads 1e9 and 1.0e9 as text: write 1.0e+9)" if isinstance(v, str) else ""
                raise SpecError(f"{at}: expected a number, got {v!r}{hint}")
        for key in spec.required:
            if key not in d:
                raise SpecError(f"{_at(where, str(name), key)}: missing (measure '{m}' needs "
                                f"{', '.join(spec.required)})")
        if m == "delay":
            for key in ("level_a", "level_b"):
                if key not in d and "level" not in d:
                    raise SpecError(f"{_at(where, str(name), key)}: missing (give level, or level_a and level_b)")
        if m in ("rise", "fall") and not d["low"] < d["high"]:
            raise SpecError(f"{_at(where, str(name), 'high')}: {d['high']!r} is not above low ({d['low']!r})")
        for key in ("window", "band", "before", "f", "dt", "period"):
            if key in d and key in spec.required and not d[key] > 0:
                what = {"band": "value", "f": "frequency"}.get(key, "time")
                raise SpecError(f"{_at(where, str(name), key)}: {d[key]!r} is not a positive {what}")
    return figures


# --- measuring -----------------------------------------------------------------------

def _stat(values, stat):
    return {"min": np.min, "max": np.max, "mean": np.mean, "maxabs": lambda v: np.max(np.abs(v)),
            "first": lambda v: v[0], "last": lambda v: v[-1], "count": len,
            "std": lambda v: np.std(v, ddof=1) if len(v) > 1 else np.nan}[stat](values)


def measure(waves, name, d, where, load=None):
    """One figure from the waves (the declaration already checked). `load(file)` reads
    another raw file of the run (a measure's `file`)."""
    spec = MEASURES[d["measure"]]
    at = f"{where}: {name} ({d['measure']})"
    if "file" in d:
        # `signal` (and a record's levels) come from another raw file of the run: a
        # frequency-domain one, or another bench's run at the same corner and view
        if load is None:
            raise SimError(f"{at}: the file {d['file']} cannot be read here")
        try:
            fw = load(d["file"])
        except (OSError, ValueError, IndexError) as e:
            raise SimError(f"{at}: the file {d['file']} could not be read ({e})")
        d = {**d, "_file": fw}
    values = spec.fn(waves, d, at, d.get("after", 0.0))
    if len(values) == 0:
        args = ", ".join(f"{k}={d[k]}" for k in spec.required + spec.optional + ("after",) if k in d)
        raise NoEdges(f"{at}: nothing to measure: no edge, cycle or transition found ({args})")
    value = float(_stat(np.asarray(values, dtype=float), d.get("stat", spec.stat))) * d.get("scale", 1.0)
    if not np.isfinite(value):
        raise SimError(f"{at}: the value is {value}")
    return value


def measure_all(waves, figures, where, load=None):
    """{figure: float} from the waves ({vector name: [values]}, pavo.ngspice.read_ascii_raw)
    by the declaration `figures`; `where` names the run (the raw file) in every error;
    `load(file)` reads another raw file of the run (a measure's `file`)."""
    check(figures, where)
    return {name: measure(waves, name, d, where, load) for name, d in figures.items()}
