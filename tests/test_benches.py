"""The bench generator writes its inputs to tests/cases; the committed decks
must equal a fresh generation, and the runner must refuse a bad run."""
import pytest

from pavo import CASES, benches, ngspice


@pytest.mark.parametrize("form", ["short", "full"])
def test_committed_cases_match_generator(spec, form):
    for bench, corner, path in [(b, c, benches.case_path("dda_in", b, c, spec.mc_runs[form]))
                                for c in spec.corners(form) for b in benches.BENCHES]:
        fresh = benches.deck("dda_in", bench, corner, mc_runs=spec.mc_runs[form], seed=spec.mc_seed)
        assert path.exists(), f"{path} missing: run `make cases` and commit"
        assert path.read_text() == fresh, f"{path} differs from the generator: run `make cases` and commit"


def test_mc_deck_has_fixed_seed_then_reset(spec):
    text = benches.deck("dda_in", "mc", spec.corners("short")[0], mc_runs=10, seed=11)
    assert text.index("setseed 11") < text.index("\n  reset") and "_mismatch" in text


def test_no_measurement_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimError, match="no measurement 'gain_db'"):
        ngspice.run(CASES / "runner" / "no_measurement.cir", CASES / "runner" / "dut_divider.spice", tmp_path)


def test_nonconvergence_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimError):
        ngspice.run(CASES / "runner" / "no_convergence.cir", CASES / "runner" / "dut_divider.spice", tmp_path)
