"""Hand models that hold block figures, each against a numerical experiment of its own (no
ngspice): the held kT/C sample's density (rst_diode figures.py held_psd) against sampled,
held and windowed random values, Fourier-transformed."""
import numpy as np
import pytest

from pavo import blocks


def _held_density(t_win, f0, band, t_frame=16e-6, k=256, runs=24, dt=10e-9, sigma=1.0, seed=5):
    """One-sided density of a random value (rms sigma), drawn anew each frame and seen for
    t_win of it, averaged over f0 +- band and over `runs` records of k frames."""
    rng = np.random.default_rng(seed)
    t = np.arange(int(round(k * t_frame / dt))) * dt
    seen = (t % t_frame) < t_win
    frame = (t // t_frame).astype(int)
    out = []
    for _ in range(runs):
        y = np.where(seen, rng.normal(0.0, sigma, k)[frame], 0.0)
        spec = np.fft.rfft(y, 2 * len(y)) * dt
        fr = np.fft.rfftfreq(2 * len(y), dt)
        sel = (fr >= f0 - band) & (fr <= f0 + band)
        out.append(np.mean(2 * np.abs(spec[sel]) ** 2 / (len(y) * dt)))
    return float(np.mean(out))


@pytest.mark.parametrize("t_win", [15.75e-6, 15.5e-6])
def test_held_sample_density_matches_a_numerical_sample_and_hold(t_win):
    """2 s^2 T_w^2 sinc^2(f T_w) / T, one-sided, against the FFT of held random samples:
    over 1 MHz +- 0.5 MHz (many bins: a factor of 2, a two-sided density, fail) and over
    1 MHz +- 20 kHz, where the window's length sets the density (15.5 against 15.75 us
    differ by 2.1x there)."""
    held_psd = blocks.load("rst_diode").own.held_psd
    for band, tol in ((0.5e6, 0.04), (20e3, 0.12)):
        want = held_psd(1.0, t_win, f=1e6, band=band)
        assert _held_density(t_win, 1e6, band) == pytest.approx(want, rel=tol), (t_win, band)


def test_held_sample_density_has_its_zero_where_the_window_is_whole_periods():
    """A 15 us window (15 chopper periods) puts the density's zero at 1 MHz: over the signal
    band (+- 1 kHz) both the model and the numerical sample-and-hold are thousands of times
    below a 15.5 us window's."""
    held_psd = blocks.load("rst_diode").own.held_psd
    whole, half = held_psd(1.0, 15e-6), held_psd(1.0, 15.5e-6)
    assert whole < half / 1000
    assert _held_density(15e-6, 1e6, 1e3, runs=8) < _held_density(15.5e-6, 1e6, 1e3, runs=8) / 100


def test_hold_bench_levels_are_its_generators():
    """rst_diode's hold bench draws its 64 reset levels once, with the project's seed (ngspice's
    trnoise is not repeatable): the committed line is the generator's."""
    import importlib.util
    import re
    from pavo import blocks, spec as specmod
    bench = blocks.load("rst_diode").dir / "bench"
    s = importlib.util.spec_from_file_location("frames_levels", bench / "frames_levels.py")
    mod = importlib.util.module_from_spec(s)
    s.loader.exec_module(mod)
    assert mod.SEED == specmod.load().mc_seed
    assert re.search(r"^Vnz .*$", (bench / "frames.cir").read_text(), re.M).group(0) == mod.line()
    assert abs(mod.levels().std() / mod.SIGMA - 1) < 0.2        # 64 draws of 1 mV rms
