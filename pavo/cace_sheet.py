"""CACE 2.13 datasheet of a block, written from spec/spec.yaml so that the
limits and conditions CACE checks are the ones PAVO holds (one place for limits).

CACE enumerates conditions as a product, so its short form is tt/ss/ff x
3.0/3.3/3.6 V x typ/wcs/bcs (27 sets, a superset of the paired CI corners)."""
import subprocess
import sys
from pathlib import Path
import yaml

from . import BUILD, ROOT

# spec row id -> (CACE parameter, CACE result) of the dda_in datasheet
RESULT_OF_ROW = {"idd": ("idd", "idd"), "gain": ("gain", "gain_1m"), "bandwidth": ("gain", "bw"),
                 "noise": ("noise", "vn_in"), "offset": ("offset", "offset_3s")}


def sheet(spec, form):
    mos = sorted({c.mos for c in spec.corners(form)}, key="tt ss ff sf fs".split().index)
    vdd = sorted({c.vdd for c in spec.corners(form)})
    cap = sorted({c.cap for c in spec.corners(form)}, key="typ wcs bcs".split().index)
    d = {
        "name": "dda_in",
        "description": "Noise-optimised first stage of the chopper readout DDA (PAVO, IHP SG13G2, 3.3 V hv devices)",
        "PDK": "ihp-sg13g2",
        "cace_format": 5.2,
        "authorship": {"designer": "PAVO", "company": None, "creation_date": "2025", "license": None},
        "paths": {
            "root": "..",
            "schematic": "schematic",
            "templates": "cace/templates",
            "netlist": "../../build/dda_in/cace/netlist",
            "runs": "../../build/dda_in/cace/runs",
            "layout": "../../build/dda_in/layout",
        },
        "pins": {
            "VDD": {"description": "positive supply", "type": "power", "direction": "inout", "Vmin": 3.0, "Vmax": 3.6},
            "VSS": {"description": "ground", "type": "ground", "direction": "inout"},
            "INP": {"description": "non-inverting input (sense node)", "type": "signal", "direction": "input"},
            "INN": {"description": "inverting input (sense node)", "type": "signal", "direction": "input"},
            "OUTP": {"description": "positive output", "type": "signal", "direction": "output"},
            "OUTN": {"description": "negative output", "type": "signal", "direction": "output"},
        },
        "default_conditions": {
            "vdd": {"description": "supply voltage", "display": "VDD", "unit": "V", "enumerate": vdd},
            "corner": {"description": "MOS process corner (cornerMOShv.lib mos_<corner>)", "display": "Corner",
                       "enumerate": mos},
            "rc_corner": {"description": "cap/res corner (cornerCAP.lib cap_<x>, cornerRES.lib res_<x>)",
                          "display": "RC corner", "enumerate": cap},
            "temperature": {"description": "junction temperature", "display": "Temp", "unit": "°C", "typical": 27},
            "vcm": {"description": "input common mode (sense-node bias)", "display": "Vcm", "unit": "V", "typical": 1.4},
            "cload": {"description": "load capacitance on each output", "display": "CL", "unit": "fF", "typical": 200},
            "c0": {"description": "sense capacitance at rest", "display": "C0", "unit": "fF", "typical": 20},
            "dc": {"description": "sense capacitance change dC", "display": "dC", "unit": "fF", "typical": 2},
            "cp": {"description": "parasitic capacitance of each sense node", "display": "Cp", "unit": "fF", "typical": 20},
        },
        "parameters": {
            "idd": {
                "display": "Supply current",
                "description": "DC current drawn from VDD (sensor bridge at rest, inputs at Vcm)",
                "spec": {
                    "idd": {"display": "Idd", "description": "supply current", "unit": "uA",
                            "maximum": {"value": 120}},
                    "vout_cm": {"display": "Vout,cm", "description": "output common mode (operating-point sanity)",
                                "unit": "V", "typical": {"value": "any"}},
                },
                "tool": {"ngspice": {"template": "tb_op.sch", "format": "ascii", "suffix": ".data",
                                     "variables": [None, "idd", "vout_cm", "vout_diff"]}},
            },
            "gain": {
                "display": "Differential gain",
                "description": "(v(outp)-v(outn))/(v(inp)-v(inn)) at fgain, sensor drive",
                "spec": {
                    "gain_1m": {"display": "Gain @1 MHz", "description": "differential gain at fgain",
                                "unit": "dB", "minimum": {"value": 8.9}, "typical": {"value": 10.4},
                                "maximum": {"value": 11.9}},
                    "bw": {"display": "-3 dB bandwidth", "description": "frequency where the gain falls 3 dB below its 10 kHz value",
                           "unit": "MHz", "minimum": {"value": 10}},
                },
                "tool": {"ngspice": {"template": "tb_ac.sch", "format": "ascii", "suffix": ".data",
                                     "variables": [None, "gain_1m", "gain_lf", "bw"]}},
                "conditions": {"fgain": {"description": "gain frequency", "display": "f", "unit": "Hz", "typical": 1e6}},
            },
            "noise": {
                "display": "Input-referred noise",
                "description": ".noise output density at fnoise divided by |H| from the sense nodes to the output",
                "spec": {
                    "vn_in": {"display": "Input noise density", "description": "input-referred noise at fnoise",
                              "unit": "nV/√Hz", "maximum": {"value": 45}},
                },
                "tool": {"ngspice": {"template": "tb_noise.sch", "format": "ascii", "suffix": ".data",
                                     "variables": [None, "vn_in", "onoise", "hn"]}},
                "conditions": {"fnoise": {"description": "noise frequency", "display": "f", "unit": "Hz", "typical": 1e6}},
            },
            "offset": {
                "display": "Input offset (MC)",
                "description": "mismatch Monte Carlo, inputs at Vcm, offset = v(outp,outn)/gain per sample; fixed seed",
                "spec": {
                    "offset_3s": {"display": "Offset abs(mean)+3 sigma", "description": "input offset |mean|+3 sigma",
                                  "unit": "mV", "maximum": {"value": 15}},
                    "offset_mean": {"display": "Offset mean", "unit": "mV", "typical": {"value": "any"}},
                    "offset_sigma": {"display": "Offset sigma", "unit": "mV", "typical": {"value": "any"}},
                },
                "tool": {"ngspice": {"template": "tb_mc_offset.sch", "format": "ascii", "suffix": ".data",
                                     "variables": [None, "offset_3s", "offset_mean", "offset_sigma", "offset_maxabs"]}},
                "conditions": {
                    "mc_samples": {"description": "Monte Carlo samples per condition", "display": "N", "typical": spec.mc_runs[form]},
                    "mc_seed": {"description": "ngspice setseed", "display": "seed", "typical": spec.mc_seed},
                },
            },
            "area": {
                "display": "Area",
                "description": "bounding box of the layout (magic, from the GDS)",
                "spec": {
                    "area": {"display": "Area", "unit": "µm²", "typical": {"value": "any"}},
                    "width": {"display": "Width", "unit": "µm", "typical": {"value": "any"}},
                    "height": {"display": "Height", "unit": "µm", "typical": {"value": "any"}},
                },
                "tool": "magic_area",
            },
            "drc": {
                "display": "DRC",
                "description": "KLayout DRC with the kit deck (ihp-sg13g2.drc, default tables)",
                "spec": {"drc_errors": {"display": "DRC errors", "maximum": {"value": 0}}},
                "tool": {"klayout_drc": {"jobs": 1}},
            },
            "lvs": {
                "display": "LVS",
                "description": "netgen LVS: magic-extracted GDS netlist against the xschem netlist (kit netgen setup)",
                "spec": {"lvs_errors": {"display": "LVS errors", "maximum": {"value": 0}}},
                "tool": "netgen_lvs",
            },
        },
    }
    for row in spec.rows("dda_in"):
        if row.id not in RESULT_OF_ROW:
            continue
        param, result = RESULT_OF_ROW[row.id]
        r = d["parameters"][param]["spec"][result]
        for key, lim in (("minimum", row.min), ("maximum", row.max)):
            if lim is not None:
                r[key] = {"value": lim}
            else:
                r.pop(key, None)
    return d


def path(block, form):
    return ROOT / "blocks" / block / "cace" / (f"{block}.yaml" if form == "short" else f"{block}_full.yaml")


def write(spec, block="dda_in"):
    out = []
    for form in ("short", "full"):
        p = path(block, form)
        text = (f"# CACE 2.13 datasheet for {block} ({form} form), written by pavo.cace_sheet from spec/spec.yaml: "
                f"do not edit.\n" + yaml.safe_dump(sheet(spec, form), sort_keys=False, allow_unicode=True,
                                                   default_flow_style=False, width=120))
        if not p.exists() or p.read_text() != text:
            p.write_text(text)
        out.append(p)
    return out


def run(spec, block="dda_in", form="short", jobs=3):
    """Run CACE on the schematic; returns the summary.md text. CACE exits 0 on a
    failed parameter, so the Status column is read, and a Fail is an error."""
    write(spec, block)
    runs = BUILD / block / "cace" / "runs"
    before = set(runs.glob("RUN_*")) if runs.exists() else set()
    # the cace installed beside this Python (the venv is not activated under make)
    cace = Path(sys.executable).parent / "cace"
    p = subprocess.run([str(cace), str(path(block, form)), "-s", "schematic", "-j", str(jobs),
                        "-p", "idd", "gain", "noise", "offset", "--max-runs", "3", "--no-progress-bar"],
                       cwd=ROOT / "blocks" / block, capture_output=True, text=True)
    new = sorted(set(runs.glob("RUN_*")) - before)
    if p.returncode != 0 or not new or not (new[-1] / "summary.md").exists():
        raise RuntimeError(f"{path(block, form)}: CACE failed (rc {p.returncode}): {p.stderr[-600:]}")
    summary = (new[-1] / "summary.md").read_text()
    # the last cell of a result row is its status: Pass, Fail, Skip (not run here) or Error
    status = [(l, l.strip().strip("|").split("|")[-1].strip()) for l in summary.splitlines() if l.startswith("|")]
    bad = [l for l, st in status if st.startswith(("Fail", "Error"))]
    if bad:
        raise RuntimeError(f"{path(block, form)}: CACE reports failures:\n" + "\n".join(bad))
    return summary
