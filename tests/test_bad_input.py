"""Bad input is one line naming the file and the field, exit 2: a misspelt key of a
block.yaml or the spec, a bench or figure that names nothing, a binding row without a
limit, and a results or sign-off file that is truncated, of the wrong shape or of the
wrong type. Never a traceback, never a silent default."""
import json
import os
import subprocess
import sys

import pytest
import yaml

from pavo import ROOT, blocks, schema, spec as specmod, validate

SPEC = specmod.load()


def block_yaml(block):
    return yaml.safe_load((blocks.BLOCKS_DIR / block / "block.yaml").read_text())


def pavo(tmp_path, *args, spec=None):
    env = dict(os.environ, PAVO_BUILD=str(tmp_path / "build"), PDK="ihp-sg13g2")
    if spec is not None:
        env["PAVO_SPEC"] = str(spec)
    return subprocess.run([sys.executable, "-m", "pavo", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def one_line_exit_2(p, *words):
    assert p.returncode == 2, (p.returncode, p.stdout[-500:], p.stderr)
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
    for w in words:
        assert w in p.stderr, (w, p.stderr)


TYPOS = [("cross", "cros"), ("probe", "prbe"), ("layout", "layuot"), ("pins", "pin"),
         ("outputs", "output"), ("resistors", "resistor"), ("extraction", "extracton")]


@pytest.mark.parametrize("block,key,typo", [(b, k, t) for b in blocks.names() for k, t in TYPOS
                                            if k in block_yaml(b)])
def test_a_misspelt_block_key_names_file_and_field(block, key, typo, tmp_path):
    d = block_yaml(block)
    d[typo] = d.pop(key)
    path = tmp_path / "block.yaml"
    with pytest.raises(schema.SpecError) as e:
        blocks._check(d, path)
    assert str(path) in str(e.value) and (typo in str(e.value) or key in str(e.value)), str(e.value)


@pytest.mark.parametrize("change,field", [
    (lambda d: d.update(cload="300e-15"), "cload"),               # YAML reads this as text
    (lambda d: d.update(cross=["noise_sum", "noise_sums"]), "noise_sums"),
    (lambda d: d["resistors"].update(rppd={"w": 0.5}), "resistors.rppd.l"),
    (lambda d: d.update(resistors={"rpoly": {"w": 0.5, "l": 2.0}}), "resistors.rpoly"),
    (lambda d: d.update(outputs=["OUTP", "NOPE"]), "outputs"),
    (lambda d: d.update(outputs=[]), "outputs"),
    (lambda d: d.update(extraction={"bw_mhz": "drops"}), "extraction.bw_mhz"),
    (lambda d: d.update(libs=["mos_xx"]), "libs"),
    (lambda d: d.update(sizing="yes"), "sizing"),
    (lambda d: d.update(pins="VDD VSS"), "pins"),
    (lambda d: d.update(rshunt="no"), "rshunt")])
def test_a_wrong_block_value_names_file_and_field(change, field, tmp_path):
    d = block_yaml("dda_in")
    change(d)
    with pytest.raises(schema.SpecError, match=field.replace(".", r"\.")):
        blocks._check(d, tmp_path / "block.yaml")


def test_a_planted_fault_in_block_yaml_is_refused():
    """Planted faults are patches the tests apply to a copy (tests/faults/): a block.yaml
    that still declares one, or a layout fault, is bad input naming the field."""
    d = block_yaml("dda_in")
    d["faults"] = {"tail_quarter": {"instance": "XM5", "scale": 0.25, "benches": ["op"], "catch": ["gain"]}}
    with pytest.raises(schema.SpecError, match=r"block\.yaml: faults"):
        blocks._check(d, "block.yaml")
    d = block_yaml("dda")
    d.pop("faults", None)
    d["layout"]["faults"] = {"spacing": "M1.b"}
    with pytest.raises(schema.SpecError, match=r"layout\.faults"):
        blocks._check(d, "block.yaml")


def spec_with(tmp_path, change):
    raw = yaml.safe_load(SPEC.path.read_text())
    change(raw)
    out = tmp_path / "spec.yaml"
    out.write_text(yaml.safe_dump(raw, sort_keys=False))
    return out


def dda_in_row(raw, rid):
    return next(r for r in raw["blocks"]["dda_in"]["rows"] if r["id"] == rid)


@pytest.mark.parametrize("change,words", [
    (lambda raw: dda_in_row(raw, "gain").update(bench="acx"), ["row gain", "bench 'acx'"]),
    (lambda raw: dda_in_row(raw, "gain").update(figure="gain_dbx"), ["row gain", "figure 'gain_dbx'"]),
    (lambda raw: [dda_in_row(raw, "gain").pop(k) for k in ("min", "max")], ["id=gain", "needs a limit"]),
    (lambda raw: dda_in_row(raw, "gain").update(maxx=3), ["id=gain", "maxx: unknown key"]),
    (lambda raw: dda_in_row(raw, "gain").update(max=True), ["id=gain", "max: expected a number"]),
    (lambda raw: dda_in_row(raw, "area").update(max=1), ["id=area", "report row holds no limit"]),
    (lambda raw: raw["checks"].update(noise_sum_toll=0.01), ["checks.noise_sum_toll: unknown key"]),
    (lambda raw: raw.update(corner=raw["corners"]), ["corner: unknown key"]),
    (lambda raw: raw["corners"].update(mc_seed="11"), ["corners.mc_seed: expected an integer"]),
    (lambda raw: raw["blocks"].update(dda_inn=raw["blocks"]["dda_in"]), ["blocks.dda_inn"]),
])
def test_a_bad_spec_is_exit_2_in_one_line(tmp_path, change, words):
    spec = spec_with(tmp_path, change)
    p = pavo(tmp_path, "check", "--block", "dda_in", spec=spec)
    one_line_exit_2(p, str(spec), *words)


def test_validate_accepts_the_committed_inputs():
    validate.check(SPEC)


def write_build(tmp_path, name, text):
    d = tmp_path / "build" / "dda_in"
    d.mkdir(parents=True, exist_ok=True)
    (d / name).write_text(text)
    return d / name


GOOD_RESULTS = json.dumps({"tt_3v3_typ": {"gain_db": 10.0, "noise_top": ["xm1: 1 nV"]}})


@pytest.mark.parametrize("name,text,words", [
    ("results_sch.json", '{"tt_3v3_typ": {"gain_db": "10.4"}}', ["tt_3v3_typ.gain_db", "expected a number"]),
    ("results_sch.json", '{"tt_3v3_typ": {"gain_db": 10.4', ["not valid JSON"]),
    ("results_pex.json", "[1, 2]", ["expected {corner"]),
    ("results_sch.json", '{"tt_3v3_nominal": {}}', ["unknown corner 'tt_3v3_nominal'"]),
    ("results_sch.json", '{"tt_3v3_typ": [1]}', ["tt_3v3_typ: expected {figure"]),
    ("signoff.json", '{"drc_errors": 0, "lvs_ma', ["not valid JSON"]),
    ("signoff.json", '{"drc_errors": false}', ["drc_errors: expected an integer"]),
    ("signoff.json", '{"lvs_match": 1}', ["lvs_match: expected true or false"]),
    ("signoff.json", '{"resistors_seen": 8.0}', ["resistors_seen: expected an integer"]),
    ("signoff.json", '{"drc_eror": 0}', ["drc_eror: unknown key"]),
    ("signoff.json", '[]', ["expected a mapping"]),
])
def test_a_malformed_build_file_is_exit_2_in_one_line(tmp_path, name, text, words):
    path = write_build(tmp_path, name, text)
    if name != "results_sch.json":
        write_build(tmp_path, "results_sch.json", GOOD_RESULTS)
    for step in ("check", "unmet"):
        p = pavo(tmp_path, step, "--block", "dda_in")
        one_line_exit_2(p, str(path), *words)
