import pytest

from pavo import CASES, spec as specmod

BAD = CASES / "spec"


def test_spec_loads_every_brief_row(spec):
    ids = {r.id for r in spec.system}
    assert {"gain_40db", "noise_1mhz", "offset_mc40", "bw_unchopped", "idd_total", "area_total"} <= ids
    assert {"sensor_offset_atten", "psrr", "cmrr"} <= ids
    assert all(r.brief for r in spec.system + spec.rows("dda_in"))


def test_dda_in_budget(spec):
    rows = {r.id: r for r in spec.rows("dda_in")}
    assert (rows["gain"].min, rows["gain"].max) == (8.9, 11.9)
    assert rows["noise"].max == 40 and rows["noise"].revised["from"] == 45 and rows["bandwidth"].min == 10
    assert rows["idd"].max == 120 and rows["offset"].max == 15


def test_dda_budget(spec):
    rows = {r.id: r for r in spec.rows("dda")}
    assert (rows["gain"].min, rows["gain"].max) == (29.5, 32.5)          # 31 dB +- the brief's 1.5
    assert rows["noise"].max == 45 and rows["bandwidth"].min == 6 and rows["swing"].min == 0.4
    assert rows["cm_pm"].min == 45 and rows["idd"].max == 240 and rows["offset_out"].max == 600
    assert {r.id for r in spec.rows("dda") if r.kind == "stretch"} == {"psrr_1k", "psrr_1m", "cmrr_1k", "cmrr_1m"}


def test_short_corners(spec):
    assert [c.name for c in spec.corners("short")] == ["tt_3v3_typ", "ss_3v0_wcs", "ff_3v6_bcs"]
    assert len(spec.corners("full")) == 45


@pytest.mark.parametrize("case,field", [("bad_missing_unit.yaml", "unit"),
                                        ("bad_limit_text.yaml", "max"),
                                        ("bad_revision.yaml", "factor of 2")])
def test_malformed_row_names_file_and_row(case, field):
    with pytest.raises(specmod.SpecError) as e:
        specmod.load(BAD / case)
    msg = str(e.value)
    assert case in msg and "row" in msg and field in msg


def test_unknown_corner_is_an_error():
    with pytest.raises(specmod.SpecError, match="unknown corner 'tt_3v3_nominal'"):
        specmod.parse_corner("tt_3v3_nominal")


def test_nokit(monkeypatch):
    # a made-up kit, not a real one another flow may well have installed
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(specmod.KitError, match=r"^nokit: .*'nokit'"):
        specmod.check_kit()


def test_bad_cross_check_tolerance_names_file_and_field():
    with pytest.raises(specmod.SpecError) as e:
        specmod.load(BAD / "bad_checks_tolerance.yaml")
    assert "bad_checks_tolerance.yaml" in str(e.value) and "checks.noise_sum_tol" in str(e.value)


def test_servo_budgets_add_up(spec):
    """amp_a's rows are its parts' rows put together: the current is the dda's plus the
    servo's, the closed-loop offset holds the servo's own, and the servo's filter corner
    times the DDA's AUX1 gain (A k1 = 4.4 +-1.5 dB) lands in amp_a's high-pass window."""
    amp = {r.id: r for r in spec.rows("amp_a")}
    dda = {r.id: r for r in spec.rows("dda")}
    ol = {r.id: r for r in spec.rows("offset_loop")}
    assert amp["idd"].max == dda["idd"].max + ol["idd"].max
    assert amp["offset_out"].max >= ol["offset"].max
    ak1 = (10 ** ((4.4 - 1.5) / 20), 10 ** ((4.4 + 1.5) / 20))
    assert ol["f_int"].min * ak1[0] >= amp["hp"].min
    assert ol["f_int"].max * ak1[1] <= amp["hp"].max
    # the DDA's AUX1 reach covers its own worst open-loop offset limit's use
    assert dda["aux1_range"].min > 0.41


@pytest.mark.parametrize("frames, says", [({"short": 0, "full": 64}, "corners.record_frames.short"),
                                          ({"short": 8}, "corners.record_frames.full"),
                                          ({"short": 8.5, "full": 64}, "corners.record_frames.short"),
                                          (None, "corners.record_frames")])
def test_bad_record_frames_names_file_and_field(tmp_path, frames, says):
    """A random record's length per run form: a count of one frame or more for both forms; a
    missing or bad one is one line naming the file and the field."""
    import yaml
    raw = yaml.safe_load(specmod.load().path.read_text())
    if frames is None:
        del raw["corners"]["record_frames"]
    else:
        raw["corners"]["record_frames"] = frames
    bad = tmp_path / "spec.yaml"
    bad.write_text(yaml.safe_dump(raw))
    with pytest.raises(specmod.SpecError) as e:
        specmod.load(bad)
    assert str(bad) in str(e.value) and says in str(e.value)
