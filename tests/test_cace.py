"""The CACE datasheet is written from spec/spec.yaml and drives the xschem benches."""
from pavo import cace_sheet


def test_datasheet_matches_spec(spec):
    for form in ("short", "full"):
        fresh = cace_sheet.sheet(spec, form)
        p = cace_sheet.path("dda_in", form)
        assert p.exists()
        import yaml
        assert yaml.safe_load(p.read_text()) == fresh, f"{p} is stale: run `make cases` and commit"
    g = cace_sheet.sheet(spec, "short")["parameters"]["gain"]["spec"]["gain_1m"]
    assert (g["minimum"]["value"], g["maximum"]["value"]) == (8.9, 11.9)


def test_cace_short_form_passes(spec):
    summary = cace_sheet.run(spec, "dda_in", "short")
    assert "Pass" in summary and "Input noise density" in summary
