"""The bench generator writes its inputs to tests/cases; the committed decks
must equal a fresh generation and agree with spec/spec.yaml (corner libraries,
VDD, corner lists), and the runner must refuse a bad run."""
import re
import subprocess
import sys

import pytest

from pavo import CASES, ROOT, benches, blocks, ngspice, spec as specmod


@pytest.mark.parametrize("form", ["short", "full"])
def test_committed_cases_match_generator(spec, block, form):
    for bench in blocks.load(block).benches:
        for corner in spec.corners(form):
            path = benches.case_path(block, bench, corner, spec.mc_runs[form], frames=spec.record_frames[form])
            fresh = benches.deck(block, bench, corner, mc_runs=spec.mc_runs[form], seed=spec.mc_seed,
                                 frames=spec.record_frames[form])
            assert path.exists(), f"{path} missing: run `make cases` and commit"
            assert path.read_text() == fresh, f"{path} differs from the generator: run `make cases` and commit"


def test_every_committed_deck_agrees_with_its_corner(spec, block):
    """Each deck's .lib sections (mos, cap, res; _mismatch for MC) and VDD equal the
    corner it is named for, and the decks are exactly the spec's corners: a deck
    of a corner the spec dropped, or a corner with no deck, fails."""
    names = {c.name for form in ("short", "full") for c in spec.corners(form)}
    runs = {spec.mc_runs[f] for f in ("short", "full")}
    frames = {spec.record_frames[f] for f in ("short", "full")}
    for bench in blocks.load(block).benches:
        found = set()
        for path in sorted((CASES / block / bench).glob("*.cir")):
            text = path.read_text()
            stem = path.stem
            if bench == "mc":
                stem, n = stem.rsplit("_n", 1)
                assert int(n) in runs, f"{path}: {n} runs, spec has {runs}"
                assert f"repeat {n}\n" in text and f"setseed {spec.mc_seed}\n" in text, path
            elif benches.records(block, bench):
                # a random record's length follows the run form (spec corners.record_frames)
                stem, n = stem.rsplit("_f", 1)
                assert int(n) in frames, f"{path}: {n} frames, spec has {frames}"
            c = specmod.parse_corner(stem, str(path))
            mm = "_mismatch" if bench == "mc" else ""
            libs = re.findall(r"^\.lib (\S+) (\S+)$", text, re.M)
            # the corner pairs: the MOS section with the CAP/RES section of the corner's name
            want = [(lib, f"{section}_{getattr(c, section)}{mm}")
                    for lib, section in (blocks.LIBS[k] for k in blocks.load(block).libs)]
            assert {"cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"} <= {lib for lib, _ in want}
            assert sorted(libs) == sorted(want), path
            vdd = re.search(r"^\.param vdd=(\S+) ", text, re.M)
            assert vdd and float(vdd.group(1)) == c.vdd, path
            assert re.search(r"^Vdd vdd 0 \{vdd\}$", text, re.M), path
            found.add(c.name)
        assert found == names, f"{block}/{bench}: decks {sorted(found ^ names)} differ from the spec's corners"


def test_spec_corner_lists():
    raw = specmod.load().raw["corners"]
    assert set(raw["full"]["mos"]) == set(specmod.MOS_CORNERS)
    assert [float(v) for v in raw["full"]["vdd"]] == [3.0, 3.3, 3.6]      # 3.3 V +-10 %


@pytest.mark.parametrize("block", [b for b in blocks.names() if blocks.load(b).has_mc])
def test_mc_deck_has_fixed_seed_then_reset(spec, block):
    text = benches.deck(block, "mc", spec.corners("short")[0], mc_runs=40, seed=11)
    assert text.index("setseed 11") < text.index("\n  reset") and "_mismatch" in text


@pytest.mark.parametrize("nblock", [b for b in blocks.names() if "noise" in blocks.load(b).benches
                                    and not (blocks.load(b).dir / "bench" / "noise.ctl").exists()])
def test_noise_deck_is_sensor_referred_with_a_noisy_bias(spec, nblock):
    """The shared noise bench (a block's own noise.ctl is its own: front_a's static bench
    biases the sense nodes noiselessly and adds the reset's noise in its chopped bench)."""
    text = benches.deck(nblock, "noise", spec.corners("short")[0])
    assert "noisy=0" not in text
    assert "let noise_nv = onoise_spectrum/ac1.hvm_f0*0.0666667*1e9" in text


def test_no_measurement_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimError, match="no measurement 'gain_db'"):
        ngspice.run(CASES / "runner" / "no_measurement.cir", CASES / "runner" / "dut_divider.spice", tmp_path)


def test_control_error_is_an_error(tmp_path):
    """A figure whose expression failed (ngspice prints `Error:` and goes on) is refused."""
    with pytest.raises(ngspice.SimError, match="stale_figure.cir.*Error:"):
        ngspice.run(CASES / "runner" / "stale_figure.cir", CASES / "runner" / "dut_divider.spice", tmp_path)


def test_nonconvergence_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimError):
        ngspice.run(CASES / "runner" / "no_convergence.cir", CASES / "runner" / "dut_divider.spice", tmp_path)


def test_op_homotopy_outcomes():
    """gmin stepping that fails before source stepping completes is a converged op; source
    stepping failing too (ngspice then runs a transient op and exits 0) is not."""
    ok = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
          "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
          "Note: Starting source stepping\nNote: Source stepping completed\n")
    bad = ("Warning: True gmin stepping failed\nNote: Starting source stepping\n"
           "Warning: source stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\n")
    assert ngspice.FATAL.search(ok) is None
    assert ngspice.FATAL.search(bad) is not None
    assert ngspice.FATAL.search("Note: Transient op started\n") is not None


def test_nonconverged_op_fails_sim_and_gate(tmp_path):
    """A DUT with no operating point: `pavo sim` exits 2 naming the deck, leaves
    no figures behind, and the gate then fails the rows as not measured."""
    env = {"PAVO_BUILD": str(tmp_path), "PDK": "ihp-sg13g2", "PATH": __import__("os").environ["PATH"]}
    run = lambda *a: subprocess.run([sys.executable, "-m", "pavo", *a, "--block", "dda_in"],
                                    cwd=ROOT, env=env, capture_output=True, text=True)
    p = run("sim", "--netlist", str(CASES / "runner" / "dda_in_no_op.spice"))
    assert p.returncode == 2, p.stderr
    # the cause, not its symptom downstream (`&idd_ua: no such variable`): the deck and the stepping
    assert p.stderr.startswith("error: ") and "op/tt_3v3_typ.cir" in p.stderr, p.stderr
    assert "the operating point did not converge" in p.stderr and "source stepping failed" in p.stderr, p.stderr
    assert "no such variable" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert not (tmp_path / "dda_in" / "results_sch.json").exists()
    p = run("check")
    assert p.returncode == 1 and "not measured" in p.stdout


def test_deck_head_follows_the_blocks_libraries_and_supplies(spec):
    """A block may load the kit's other corner libraries and hold several supplies
    (block.yaml libs, supplies): the head writes each library at the corner's section and
    each supply as a source, and a single-ended block's shared benches read its one output."""
    from dataclasses import replace
    b = replace(blocks.load("dda_in"), libs=("mos_hv", "mos_lv", "res", "cap"), supplies={"VDDA": "{vdd}", "VREF": 1.2},
                outputs=("OUTP",))
    c = spec.corners("short")[1]                                   # ss_3v0_wcs
    text = benches.deck(b, "op", c)
    libs = re.findall(r"^\.lib (\S+) (\S+)$", text, re.M)
    assert libs == [("cornerMOShv.lib", "mos_ss"), ("cornerMOSlv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
                    ("cornerCAP.lib", "cap_wcs")]
    assert "\nVVDDA vdda 0 {vdd}\n" in text and "\nVVREF vref 0 1.2\n" in text
    assert "let vout = v(outp)\n" in text and "vout_diff" not in text
    mc = benches.deck(b, "mc", c)
    assert "_mismatch" in mc and "let vd = v(outp)\n" in mc
    assert "let vd = v(outp)-v(outn)\n" in benches.deck("dda_in", "mc", c)


def test_rshunt_follows_the_block(spec):
    """No deck puts 1 Tohm from every node to ground unless its block declares that it needs
    it (block.yaml rshunt: true): at 1.4 V it would carry 1.4 pA, a hundred times what a
    reset switch leaks, and a chain deck would put it on the sense nodes."""
    from dataclasses import replace
    c = spec.corners("short")[0]
    for b in blocks.names():
        blk = blocks.load(b)
        for bench in blk.benches:
            has = re.search(r"^\.option.*rshunt", benches.deck(b, bench, c), re.M | re.I) is not None
            assert has == blk.rshunt, (b, bench)
    on = replace(blocks.load("dda_in"), rshunt=True)
    assert "\n.option rshunt=1e12\n" in benches.deck(on, "op", c)
    assert not re.search(r"rshunt", benches.deck("dda_in", "op", c), re.I)




def test_progress_lines_go_to_stderr_as_they_come(tmp_path, capsys):
    """A long bench's `PAVO_PROGRESS` lines reach stderr named by the run folder (the
    runner reads ngspice's output as it comes), and the figures are read as before."""
    deck = tmp_path / "progress.cir"
    deck.write_text("* progress\n* expect: done\n.include dut.spice\nV1 in 0 1\nX1 in out divider\n"
                    ".control\nlet k = 0\nrepeat 3\n  let k = k + 1\n  echo PAVO_PROGRESS mc run $&k of 3\nend\n"
                    "op\necho PAVO done = 1\n.endc\n.end\n")
    figs = ngspice.run(deck, CASES / "runner" / "dut_divider.spice", tmp_path / "run")
    err = capsys.readouterr().err
    assert figs == {"done": 1.0}
    assert [l.split(": ", 1)[1] for l in err.splitlines() if "mc run" in l] == [f"mc run {k} of 3" for k in (1, 2, 3)]
    assert all(str(tmp_path / "run") in l for l in err.splitlines() if "mc run" in l)
