"""Fresh evidence only: each sign-off step forgets its old verdict before it runs, so a
step that crashes leaves nothing to pass on; a verdict records the layout (and, for
LVS, the schematic) it judged; drawing the layout again voids them all."""
import pytest

from pavo import check, signoff

BLOCK = "dda_in"


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of the test's own holding a drawn layout of dda_in (so no step redraws)."""
    for mod in (signoff, check):
        monkeypatch.setattr(mod, "BUILD", tmp_path)
    lay = tmp_path / BLOCK / "layout"
    lay.mkdir(parents=True)
    (lay / f"{BLOCK}.gds").write_bytes(b"the layout\n")
    (lay / "resistors_seen").write_text("8\n")
    now = signoff.layout_sha(BLOCK)
    signoff._record(BLOCK, fresh=True, layout_sha=now, area_um2=1000.0, resistors_seen=8, resistors_schematic=8,
                    drc_sha=now, drc_errors=0, drc_rules=[], lvs_sha=now, lvs_sch_sha=signoff.schematic_sha(BLOCK),
                    lvs_match=True, lvs_deck=True, port_order=[], pin_labels=[], layout_pins=["VDD"], pex_sha=now, pex_caps=3, postsim_sha=now)
    (tmp_path / BLOCK / "results_pex.json").write_text("{}")
    monkeypatch.setattr(signoff, "schematic_cdl", lambda b: tmp_path / "x.cdl")
    return tmp_path


def crash(*a, **k):
    raise signoff.SignoffError("the deck crashed")


@pytest.mark.parametrize("step,tool,keys", [
    ("step_drc", "drc", ("drc_errors", "drc_sha")),
    ("step_lvs", "lvs", ("lvs_match", "lvs_deck", "lvs_sha", "layout_pins", "port_order", "pin_labels")),
    ("step_pex", "pex", ("pex_caps", "pex_sha"))])
def test_a_crashed_step_leaves_no_old_verdict(build, monkeypatch, step, tool, keys):
    assert all(k in signoff.read(BLOCK) for k in keys)
    monkeypatch.setattr(signoff, tool, crash)
    with pytest.raises(signoff.SignoffError):
        getattr(signoff, step)(BLOCK)
    so = signoff.read(BLOCK)
    assert not any(k in so for k in keys), so
    assert so["drc_errors" if tool != "drc" else "lvs_match"] is not None      # the other steps' stay


def test_a_crashed_postsim_leaves_no_extracted_figures(build, monkeypatch):
    from pavo import flow
    monkeypatch.setattr(signoff, "pex", lambda b: build / "x.spice")
    monkeypatch.setattr(flow, "run_view", crash)
    with pytest.raises(signoff.SignoffError):
        signoff.step_postsim(BLOCK, "short")
    assert "postsim_sha" not in signoff.read(BLOCK)
    assert check.evidence(BLOCK)[1]["postsim"].startswith("no postsim verdict")


def test_drawing_again_voids_every_verdict(build, monkeypatch):
    monkeypatch.setattr(signoff, "draw", crash)
    with pytest.raises(signoff.SignoffError):
        signoff.step_layout(BLOCK)
    assert set(signoff.read(BLOCK)) <= {"times_s"}       # nothing judged: only the steps' timings
    assert not (build / BLOCK / "results_pex.json").exists()


def test_a_verdict_records_the_layout_it_judged(build, monkeypatch):
    monkeypatch.setattr(signoff, "drc", lambda b, gds: (0, []))
    signoff.step_drc(BLOCK)
    judged = signoff.read(BLOCK)["drc_sha"]
    assert judged == signoff.sha(build / BLOCK / "layout" / f"{BLOCK}.gds")
    assert "drc" not in check.evidence(BLOCK)[1]
    # the layout changes after the run (a Magic script edited, `make layout` alone)
    (build / BLOCK / "layout" / f"{BLOCK}.gds").write_bytes(b"OUTP strapped to OUTN\n")
    fresh, stale = check.evidence(BLOCK)
    assert "drc_errors" not in fresh and stale["drc"].startswith("stale")
    drc = next(l for l in check.signoff_rows(BLOCK, fresh, stale) if l.row == "drc")
    assert not drc.ok and "stale" in drc.note
