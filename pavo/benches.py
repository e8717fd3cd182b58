"""Bench generator: writes one ngspice deck per (block, bench, corner) into
<root>/<block>/<bench>/: the committed tests/cases (`make cases` only) or the
flow's own build/cases, so that a run never rewrites a tracked file. The decks
include the device under test as `dut.spice`, which the runner places beside
them (schematic or extracted netlist), so the same deck serves pre- and
post-layout runs.

A deck is the shared head (corner libraries, supplies), the block's front end
(blocks/<block>/bench/<front>.cir: sensor or direct drive, DUT instance,
loads) and the bench's measurement. The shared measurements are below; a
block may add a bench of its own as blocks/<block>/bench/<bench>.ctl.

Each deck prints its figures as `PAVO <name> = <value>` and declares them in
an `* expect:` header line; a missing figure is an error (see ngspice.py).

Noise reference (spec/spec.yaml `noise_reference`, pavo/sensor.py): every
input-referred noise figure is the output noise over |dVout/dv_oc|, v_oc the
sensor's open-circuit differential voltage 4 dC Vm / (2 C0 + Cp)."""
import re
from dataclasses import replace

from . import CASES, blocks
from .kinds import SHARED_BENCHES as BENCHES
from .sensor import Sensor, k_oc, subckt, zf_per_nv

F_NOISE = 1e6      # chopping frequency of topology A


def _head(block, bench, corner, expect, mismatch=False):
    """Corner libraries (block.yaml `libs`, the kit's hv MOS, res and cap by default;
    `_mismatch` sections for a Monte Carlo), the DUT, the parameters and the supplies
    (vdd, vss and vcm, and the block's `supplies`)."""
    mm = "_mismatch" if mismatch else ""
    libs = "".join(f".lib {lib} {section}_{getattr(corner, section)}{mm}\n"
                   for lib, section in (blocks.LIBS[k] for k in block.libs))
    extra = "".join(f"V{net} {net.lower()} 0 {value}\n" for net, value in block.supplies.items())
    # no global shunt unless the block declares that its benches need one (block.yaml rshunt:
    # a clock whose bistable and dynamic nodes, or a servo whose mismatched samples, find no
    # operating point without it): at 1.4 V 1 Tohm carries 1.4 pA, a hundred times what a
    # reset switch leaks. It goes in the block's own decks, never in its extracted netlist,
    # which carries 1 Tohm on each of its capacitor-only nodes alone (pavo.signoff.add_shunts)
    shunt = ("* block.yaml rshunt: true: 1 Tohm from every node to ground\n.option rshunt=1e12\n"
             if block.rshunt else "")
    return f"""* PAVO {block.name} bench={bench} corner={corner.name} (written by pavo.benches; regenerate, do not edit)
* expect: {' '.join(expect)}
{libs}.include dut.spice
.param vdd={corner.vdd:g} vcm={block.vcm:g} cload={block.cload:g}
{shunt}Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm vcm 0 {{vcm}}
{extra}"""


def output(block):
    """The output the shared benches read: v(outp)-v(outn) for a differential block, v(out)
    for a single-ended one (block.yaml `outputs`; bench nets are the pins in lower case)."""
    nets = [o.lower() for o in block.outputs]
    return f"v({nets[0]})-v({nets[1]})" if len(nets) == 2 else f"v({nets[0]})"


def noise_output(block):
    """The same output as ngspice's .noise names it: v(p,n) or v(out)."""
    return f"v({','.join(o.lower() for o in block.outputs)})"


def mc_control(mc_runs, seed, out="v(outp)-v(outn)"):
    """Input offset Monte Carlo over an ideal differential source `vid`: per sample
    the output `out` at vid = 0 and at 1 mV (flow.offset_stats reduces them)."""
    return f""".control
set num_threads=1
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed {seed}
repeat {mc_runs}
  reset
  alter vid dc=0
  op
  let vd = {out}
  echo PAVO_MC v0 $&vd
  alter vid dc=1m
  op
  let vd = {out}
  echo PAVO_MC v1 $&vd
  destroy all
end
echo PAVO mc_done = 1
.endc
"""


def cmloop_control(net):
    """Common-mode loop gain by double injection at the block's probe (block.yaml `probe`,
    insert_probe), and the closed-loop CM sensitivity peak from a CM current into both
    outputs (the front end's Icmp/Icmn) as its cross-check."""
    NET = net.upper()
    net = net.lower()
    return f""".control
set num_threads=1
set filetype=ascii
* Common-mode loop gain by Middlebrook's double injection (Tian's form): the DUT netlist
* carries a probe between the probe net (driver side) and the moved terminals of the block's probe
* instances ({NET}_PRB, load side): Vprobe {NET}_PRB {NET} (voltage injection), Iprobe into {NET}.
* Run 1, voltage injection: Tv = -v(CS)/v(CS_PRB).
ac dec 40 0.1 10g
let tv = -v(x1.{net})/v(x1.{net}_prb)
* Run 2, current injection: Ti = i(driver side)/i(load side), the load side's share
* iy = -i(Vprobe) of the injected 1 A.
alter @v.x1.vprobe[acmag] = 0
alter @i.x1.iprobe[acmag] = 1
ac dec 40 0.1 10g
let iy = -i(v.x1.vprobe)
let ti = (1 - iy)/iy
* 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tvdb = db(ac1.tv)
let tvph = 180/pi*cph(ac1.tv)
meas ac cm_t0_db find tdb at=0.1
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
meas ac fuv when tvdb=0 fall=1
meas ac phuv find tvph at=fuv
let cm_pm_deg = 180 + phu
let cm_pm_v_deg = 180 + phuv
let cm_fu_mhz = fu/1e6
* the CM sensitivity peak max|1/(1+T)|, to be held against the injection below
let cm_peak_tian = vecmax(mag(1/(1+t)))
write cmloop.raw tdb tph
* Run 3, the loop closed (probe sources off): a CM current into both outputs; far above
* the loop's crossover the outputs are bare capacitors, so |v_cm| w C_hf (C_hf from 10 GHz)
* is the loop's sensitivity |1/(1+T)| measured without breaking anything
alter @i.x1.iprobe[acmag] = 0
alter @icmp[acmag] = 1
alter @icmn[acmag] = 1
ac dec 40 0.1 10g
let zc = mag((v(outp)+v(outn))/2)
let chf = 1/(2*pi*10e9*zc[length(zc)-1])
let cm_peak_inj = vecmax(zc*2*pi*frequency*chf)
echo PAVO cm_pm_deg = $&ac2.cm_pm_deg
echo PAVO cm_fu_mhz = $&ac2.cm_fu_mhz
echo PAVO cm_t0_db = $&ac2.cm_t0_db
echo PAVO cm_pm_v_deg = $&ac2.cm_pm_v_deg
echo PAVO cm_peak_tian = $&ac2.cm_peak_tian
echo PAVO cm_peak_inj = $&cm_peak_inj
* Run 4, DC: the loop gain from two operating points, the probe's source stepped by 10 mV:
* T0 = -d v({NET})/d v({NET}_PRB), held against Tian's T at 1 kHz (a second analysis)
alter @icmp[acmag] = 0
alter @icmn[acmag] = 0
* (the probe side moves by 10 mV/(1+T0), some uV: tight tolerances for these two points)
option reltol=1e-6 vntol=1e-10 abstol=1e-15
setplot const
let pq = vector(2)
op
let pq[0] = v(x1.{net})
let pq[1] = v(x1.{net}_prb)
alter @v.x1.vprobe[dc] = 10m
op
let cm_t0_dc = -(v(x1.{net}) - pq[0])/(v(x1.{net}_prb) - pq[1])
alter @v.x1.vprobe[dc] = 0
echo PAVO cm_t0_dc = $&cm_t0_dc
.endc
"""


def _op(b, cm_ref):
    """Supply current and the output level at the operating point: common mode and
    difference of a differential block, the level of a single-ended one."""
    if b.differential:
        p, n = (o.lower() for o in b.outputs)
        levels = (f"let vout_cm = (v({p})+v({n}))/2\nlet vout_diff = {output(b)}\n"
                  "echo PAVO vout_cm = $&vout_cm\necho PAVO vout_diff = $&vout_diff\n")
        figs = ["vout_cm", "vout_diff"]
    else:
        levels = f"let vout = {output(b)}\necho PAVO vout = $&vout\n"
        figs = ["vout"]
    # a front end that names its output common-mode reference `vcmo` (a block with
    # CMFB) also gets the CMFB's error against it
    cm = ("* the CMFB's error: output common mode against the VCM reference it is told to hold\n"
          "let cm_err_mv = abs(vout_cm - v(vcmo))*1e3\necho PAVO cm_err_mv = $&cm_err_mv\n") if cm_ref else ""
    return f""".control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
echo PAVO idd_ua = $&idd_ua
{levels}{cm}.endc
""", ["idd_ua"] + figs + (["cm_err_mv"] if cm_ref else [])


def _ac(b, s):
    return f""".control
set num_threads=1
ac dec 40 10k 1g
let vo = {output(b)}
let vi = v(inp)-v(inn)
* the stage's voltage gain from its inputs, and from the sensor's v_oc (input divider included)
let adb = db(vo/vi)
let aocdb = db(vo/(v(vm)*{k_oc(s):.6g}))
meas ac gain_db find adb at=1e6
meas ac gain_oc_db find aocdb at=1e6
meas ac gain_lf find adb at=10e3
let g3 = gain_lf - 3
meas ac bw when adb=g3 fall=1
echo PAVO gain_db = $&gain_db
echo PAVO gain_oc_db = $&gain_oc_db
let bw_mhz = bw/1e6
echo PAVO bw_mhz = $&bw_mhz
.endc
""", ["gain_db", "gain_oc_db", "bw_mhz"]


def _noise(b, s):
    vo, nout = output(b), noise_output(b)
    return f""".control
set num_threads=1
set filetype=ascii
ac dec 10 1k 100meg
* |dVout/dVm| and the gain from the sense nodes (information only)
let hvm = mag(({vo})/v(vm))
let hnode = mag(({vo})/(v(inp)-v(inn)))
meas ac hvm_f0 find hvm at={F_NOISE:g}
meas ac hnode_f0 find hnode at={F_NOISE:g}
write ac.raw hvm hnode
* one point at f0 with per-device densities, for the cross-check against the total
noise {nout} vm lin 1 {F_NOISE:g} {F_NOISE:g} 1
setplot noise1
write noise.raw
let onoise_nv = onoise_spectrum*1e9
* sensor-referred: onoise / |dVout/dv_oc|, v_oc = k_oc Vm, k_oc = 4 dC/(2 C0 + Cp) = {k_oc(s):.6g}
let noise_nv = onoise_spectrum/ac1.hvm_f0*{k_oc(s):.6g}*1e9
* the same from ngspice's own input-referred density (a second path to the figure)
let noise_inoise_nv = inoise_spectrum*{k_oc(s):.6g}*1e9
* capacitance resolution at the bench's Vm = {s.vm:g} V: e (2 C0 + Cp)/(4 Vm), in zF/rtHz
let noise_zf = noise_nv*{zf_per_nv(s) * 1e12:.6g}
* the sense-node figure (lowered by Miller feedback: information, never a limit)
let noise_node_nv = onoise_spectrum/ac1.hnode_f0*1e9
echo PAVO onoise_nv = $&onoise_nv
echo PAVO noise_nv = $&noise_nv
echo PAVO noise_inoise_nv = $&noise_inoise_nv
echo PAVO noise_zf = $&noise_zf
echo PAVO noise_node_nv = $&noise_node_nv
* the spectrum, for the datasheet plot
noise {nout} vm dec 10 1k 100meg
setplot noise2
write noise_spectrum.raw onoise_spectrum inoise_spectrum
.endc
""", ["onoise_nv", "noise_nv", "noise_inoise_nv", "noise_zf", "noise_node_nv"]


CMLOOP_FIGURES = ["cm_pm_deg", "cm_fu_mhz", "cm_t0_db", "cm_pm_v_deg", "cm_peak_tian", "cm_peak_inj", "cm_t0_dc"]


def _control(bench, b, s, mc_runs, seed):
    """The shared measurement of a bench for block b: (control text, expected figures)."""
    where = b.dir / "block.yaml"
    if bench == "op":
        return _op(b, re.search(r"\bvcmo\b", b.front(bench)) is not None)
    if bench == "ac":
        return _ac(b, s)
    if bench == "noise":
        return _noise(b, s)
    if bench == "mc":
        return mc_control(mc_runs, seed, output(b)), ["mc_done"]
    if bench == "cmloop":
        if b.probe.get("bench") != "cmloop":
            raise blocks.BlockError(f"{where}: the cmloop bench needs the block's probe (probe: bench cmloop, net, instances)")
        if not b.differential:
            raise blocks.BlockError(f"{where}: the cmloop bench measures a common-mode loop: outputs must be two pins")
        return cmloop_control(b.probe["net"]), list(CMLOOP_FIGURES)
    raise blocks.BlockError(f"{where}: benches.{bench}: neither a shared bench ({', '.join(BENCHES)}) "
                            f"nor a bench of the block's own (bench/{bench}.ctl)")


def deck(block, bench, corner, mc_runs=40, seed=11, sensor=Sensor(), frames=4):
    """The deck text of one bench of a block (a Block or its name) at one corner; `frames`, a
    random record's length in frames ({record_frames} of a block's own control)."""
    b = blocks.get(block)
    if bench not in b.benches:
        raise blocks.BlockError(f"{b.dir / 'block.yaml'}: block {b.name} has no bench '{bench}' "
                                f"(its benches: {', '.join(b.benches)})")
    own = b.dir / "bench" / f"{bench}.ctl"
    if own.exists():
        # a block's own measurement: its `* expect:` line moves to the deck's head, and
        # {mc_runs} / {mc_seed} take the run form's values, as the shared Monte Carlo's,
        ctl = own.read_text()
        expect = re.search(r"^\* expect: (.*)\n", ctl, re.M)
        if not expect:
            raise blocks.BlockError(f"{own}: no '* expect: <figures>' line")
        ctl = ctl.replace(expect.group(0), "").replace("{mc_runs}", str(mc_runs)).replace("{mc_seed}", str(seed))
        # and {k_oc}, the sensor's v_oc per volt of Vm (the noise reference, pavo.sensor)
        ctl = ctl.replace("{k_oc}", f"{k_oc(sensor):.6g}")
        # the sensor's side of each sense node, 2 C0 + Cp (a series level's share of the node)
        ctl = ctl.replace("{c_sense}", f"{2 * sensor.c0 + sensor.cp:.6g}")
        ctl = ctl.replace("{record_frames}", str(frames))
        expect = expect.group(1).split()
    else:
        ctl, expect = _control(bench, b, sensor, mc_runs, seed)
    front = b.front(bench)
    # the sensor model as the bench names it: mems_sensor with the bench's dC (the signal),
    # mems_sensor_bal balanced (dC = 0: the offset's and the chopped noise's benches, where
    # a signal would sit on the figure)
    if re.search(r"\bmems_sensor\b", front):
        front = subckt(sensor) + front
    if re.search(r"\bmems_sensor_bal\b", front):
        front = subckt(replace(sensor, dc=0.0), "mems_sensor_bal") + front
    head = _head(b, bench, corner, expect, mismatch=(bench == "mc"))
    return head + front + ctl + ".end\n"


def insert_probe(netlist_text, subckt_name, net, prefix, where="netlist"):
    """The DUT netlist with a loop-gain probe: in `.subckt <subckt_name>`, the `net`
    terminal of every instance whose name starts with `prefix` moves to <net>_PRB, and
    Vprobe <net>_PRB <net> (voltage injection, ac 1) and Iprobe into <net> (current
    injection, ac 0) join the two sides. At DC and with both sources at ac 0 the circuit
    is unchanged. Works on the schematic and on the extracted netlist alike (the layout
    names its instances and labels the net).

    `net` may be a list (a differential loop broken on both of its nets): each net gets
    its own pair, Vprobe_<net> and Iprobe_<net>, all at ac 0 for the bench to drive."""
    nets = [net] if isinstance(net, str) else list(net)
    lines = re.sub(r"\n\+", " ", netlist_text).split("\n")
    inside, hits, out = False, {n.lower(): 0 for n in nets}, []
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt ") and low.split()[1] == subckt_name.lower():
            inside = True
        elif inside and low.startswith(".ends"):
            for n in nets:
                if not hits[n.lower()]:
                    raise blocks.BlockError(f"{where}: no instance '{prefix}*' of .subckt {subckt_name} "
                                            f"connects to net {n}: the probe cannot be placed")
                if isinstance(net, str):
                    out += [f"Vprobe {n}_PRB {n} dc 0 ac 1", f"Iprobe 0 {n} dc 0 ac 0"]
                else:
                    out += [f"Vprobe_{n} {n}_PRB {n} dc 0 ac 0", f"Iprobe_{n} 0 {n} dc 0 ac 0"]
            inside = False
        elif inside and low.startswith(prefix.lower()):
            tok = line.split()
            nodes = [i for i, x in enumerate(tok[1:], 1) if "=" not in x][:-1]   # the last is the model
            for i in nodes:
                if tok[i].lower() in hits:
                    hits[tok[i].lower()] += 1
                    tok[i] = f"{tok[i]}_PRB"
            line = " ".join(tok)
        out.append(line)
    return "\n".join(out)


def insert_standin(netlist_text, subckt_name, body, where="netlist"):
    """The DUT netlist with the body of `.subckt <subckt_name>` replaced by `body` (a bench
    part: ideal sources that stand in for a subcell, on the subckt's own port names). The
    port line stays as the netlist gives it, so the same stand-in serves the schematic and
    the extracted netlist, whose port orders may differ; a port the body does not name gets
    1 Tohm to ground (an input such as CLK, or an extracted cell's internal net)."""
    m = re.search(rf"^\.subckt\s+{re.escape(subckt_name)}\s[^\n]*(?:\n\+[^\n]*)*\n(.*?)^\.ends",
                  netlist_text, re.M | re.S | re.I)
    if not m:
        raise blocks.BlockError(f"{where}: no .subckt {subckt_name} to stand in for")
    ports = {p.upper() for p in re.sub(r"\n\+", " ", m.group(0)).split("\n")[0].split()[2:]}
    used = {n.upper() for line in body.splitlines() if line.strip() and not line.startswith("*")
            for n in line.split()[1:3]}
    foreign = sorted(n for n in used - ports if n != "0")
    if foreign:
        raise blocks.BlockError(f"{where}: the stand-in for {subckt_name} drives nets that are not its "
                                f"ports: {', '.join(foreign)}")
    # a port the stand-in does not drive keeps a DC path: the extracted cell's port line also
    # carries internal nets that the parent's wiring couples to (capacitance only, there)
    loose = [p for p in re.sub(r"\n\+", " ", m.group(0)).split("\n")[0].split()[2:]
             if p.upper() not in used and p.upper() != "0"]
    ties = "".join(f"Rstandin_{i} {p} 0 1e12\n" for i, p in enumerate(loose))
    return (netlist_text[:m.start(1)] + body + ("" if body.endswith("\n") else "\n") + ties
            + netlist_text[m.end(1):])


def records(block, bench):
    """Whether a bench's deck holds a random record whose length follows the run form
    (its own control names {record_frames})."""
    own = blocks.get(block).dir / "bench" / f"{bench}.ctl"
    return own.exists() and "{record_frames}" in own.read_text()


def case_path(block, bench, corner, mc_runs=None, root=CASES, frames=None):
    """<root>/<block>/<bench>/<corner>[_n<runs>|_f<frames>].cir; root is the committed
    tests/cases (written by `make cases` alone) or the flow's own copy under build/."""
    suffix = f"_n{mc_runs}" if bench == "mc" else (f"_f{frames}" if frames and records(block, bench) else "")
    return root / block / bench / f"{corner.name}{suffix}.cir"


def write_cases(spec, block, form="short", root=CASES):
    """Write every deck of one run form of a block (a Block or its name) under root;
    returns [(bench, corner, path)]."""
    b = blocks.get(block)
    out = []
    runs, frames = spec.mc_runs[form], spec.record_frames[form]
    for corner in spec.corners(form):
        for bench in b.benches:
            p = case_path(b.name, bench, corner, runs, root, frames)
            p.parent.mkdir(parents=True, exist_ok=True)
            text = deck(b, bench, corner, mc_runs=runs, seed=spec.mc_seed, frames=frames)
            if not p.exists() or p.read_text() != text:
                p.write_text(text)
            out.append((bench, corner, p))
    return out
