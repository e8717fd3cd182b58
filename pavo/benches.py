"""Bench generator: writes one ngspice deck per (block, bench, corner) into
tests/cases/<block>/<bench>/. The decks include the device under test as
`dut.spice`, which the runner places beside them (schematic or extracted
netlist), so the same committed deck serves pre- and post-layout runs.

Each deck prints its figures as `PAVO <name> = <value>` and declares them in
an `* expect:` header line; a missing figure is an error (see ngspice.py)."""
from . import CASES
from .sensor import Sensor, subckt

VCM = 1.4          # sense-node reset level: keeps the tail mirror 0.3 V above Vdsat at ss/3.0 V
CLOAD = 200e-15    # per output: stand-in for the second stage's input
F_NOISE = 1e6      # chopping frequency of topology A
BENCHES = ("op", "ac", "noise", "mc")


def _head(block, bench, corner, expect, mismatch=False):
    mm = "_mismatch" if mismatch else ""
    return f"""* PAVO {block} bench={bench} corner={corner.name} (written by pavo.benches; regenerate, do not edit)
* expect: {' '.join(expect)}
.lib cornerMOShv.lib mos_{corner.mos}{mm}
.lib cornerRES.lib res_{corner.res}{mm}
.lib cornerCAP.lib cap_{corner.cap}{mm}
.include dut.spice
.param vdd={corner.vdd:g} vcm={VCM:g}
* every node gets 1 Tohm to ground: Magic leaves rppd bodies as capacitor-only nodes
* (KIT_NOTES), and schematic and extracted views must see the same bench
.option rshunt=1e12
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm vcm 0 {{vcm}}
"""


def _sensor_front(sensor):
    # the sense nodes are biased by a 1 Gohm noiseless resistor: a stand-in for the
    # periodic reset, which in the real readout leaves the node floating between resets;
    # with 60 fF on the node its pole (2.6 kHz) sits far below every figure, and it
    # holds the node against the 1 Tohm rshunt (0.1 % of Vcm)
    return subckt(sensor) + f"""Vm vm 0 dc 0 ac 1
Emn vmn 0 vm 0 -1
Xs vm vmn inp inn mems_sensor
Rbp inp vcm 1e9 noisy=0
Rbn inn vcm 1e9 noisy=0
X1 vdd vss inp inn outp outn {{block}}
CLp outp 0 {CLOAD:g}
CLn outn 0 {CLOAD:g}
"""


def _direct_front():
    # ideal differential drive around VCM: for offset and op, no sensor needed
    return f"""Vid vid 0 0
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5
X1 vdd vss inp inn outp outn {{block}}
CLp outp 0 {CLOAD:g}
CLn outn 0 {CLOAD:g}
"""


def deck(block, bench, corner, mc_runs=10, seed=11, sensor=Sensor()):
    if bench == "op":
        body = _direct_front() + """.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let vout_cm = (v(outp)+v(outn))/2
let vout_diff = v(outp)-v(outn)
echo PAVO idd_ua = $&idd_ua
echo PAVO vout_cm = $&vout_cm
echo PAVO vout_diff = $&vout_diff
.endc
"""
        expect = ["idd_ua", "vout_cm", "vout_diff"]
    elif bench == "ac":
        body = _sensor_front(sensor) + """.control
set num_threads=1
ac dec 40 10k 1g
let vo = v(outp)-v(outn)
let vi = v(inp)-v(inn)
let adb = db(vo/vi)
meas ac gain_db find adb at=1e6
meas ac gain_lf find adb at=10e3
let g3 = gain_lf - 3
meas ac bw when adb=g3 fall=1
echo PAVO gain_db = $&gain_db
let bw_mhz = bw/1e6
echo PAVO bw_mhz = $&bw_mhz
.endc
"""
        expect = ["gain_db", "bw_mhz"]
    elif bench == "noise":
        body = _sensor_front(sensor) + f""".control
set num_threads=1
set filetype=ascii
ac dec 10 1k 100meg
let adiff = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac again find adiff at={F_NOISE:g}
write ac.raw adiff
* one point at f0 with per-device densities, for the cross-check against the total
noise v(outp,outn) vm lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
write noise.raw
let onoise_1m = onoise_spectrum
let onoise_nv = onoise_1m*1e9
let noise_nv = onoise_1m/ac1.again*1e9
echo PAVO onoise_nv = $&onoise_nv
echo PAVO again = $&ac1.again
echo PAVO noise_nv = $&noise_nv
* the spectrum, for the datasheet plot
noise v(outp,outn) vm dec 10 1k 100meg
setplot noise2
write noise_spectrum.raw onoise_spectrum inoise_spectrum
.endc
"""
        expect = ["onoise_nv", "again", "noise_nv"]
    elif bench == "mc":
        body = _direct_front() + f""".control
set num_threads=1
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed {seed}
repeat {mc_runs}
  reset
  alter vid dc=0
  op
  let vd = v(outp)-v(outn)
  echo PAVO_MC v0 $&vd
  alter vid dc=1m
  op
  let vd = v(outp)-v(outn)
  echo PAVO_MC v1 $&vd
  destroy all
end
echo PAVO mc_done = 1
.endc
"""
        expect = ["mc_done"]
    else:
        raise ValueError(f"unknown bench '{bench}' (known: {', '.join(BENCHES)})")
    head = _head(block, bench, corner, expect, mismatch=(bench == "mc"))
    return head + body.replace("{block}", block) + ".end\n"


def case_path(block, bench, corner, mc_runs=None):
    suffix = f"_n{mc_runs}" if bench == "mc" else ""
    return CASES / block / bench / f"{corner.name}{suffix}.cir"


def write_cases(spec, block, form="short"):
    """Write every deck of one run form; returns [(bench, corner, path)]."""
    out = []
    runs = spec.mc_runs[form]
    for corner in spec.corners(form):
        for bench in BENCHES:
            p = case_path(block, bench, corner, runs)
            p.parent.mkdir(parents=True, exist_ok=True)
            text = deck(block, bench, corner, mc_runs=runs, seed=spec.mc_seed)
            if not p.exists() or p.read_text() != text:
                p.write_text(text)
            out.append((bench, corner, p))
    return out
