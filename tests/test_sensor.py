"""The sensor model's two numbers every noise figure rests on, by simulation:
k_oc (v_oc per volt of Vm, the noise reference's divisor) and zf_per_nv (the
capacitance resolution per unit of v_oc noise). Each is taken from ngspice
running pavo.sensor.subckt alone, unloaded, driven as the bench front ends
drive it (blocks/*/bench/sensor.cir: VM at +ac, VMN = -VM), not from the
formula the code uses; a factor of 2, a swapped sign or a Vm left out shows."""
import re
import subprocess
from dataclasses import replace

import pytest

from pavo.sensor import Sensor, k_oc, subckt, zf_per_nv

REL = 1e-6
# the bench's sensor, and one with every value moved (a formula that mixes up
# C0 and Cp, or drops Vm, agrees at the bench's numbers only by chance)
SENSORS = [Sensor(), Sensor(c0=30e-15, dc=2e-15, cp=10e-15, vm=2.5)]
DELTA = 0.5e-15                 # dC step of the resolution run (the model is linear in dC)


def v_oc(tmp_path, s, tag):
    """(v(sp) - v(sn), v(vm)) at 1 MHz, Vm of amplitude s.vm, nothing on the sense
    nodes. `noopac`: the nodes have no DC path, and a resistor to give them one
    would load them; the circuit is linear, so no operating point is needed."""
    deck = tmp_path / f"{tag}.cir"
    deck.write_text(f"""* PAVO test: the MEMS sensor model alone, unloaded (tests/test_sensor.py)
Vm vm 0 0 ac {s.vm:.15g}
Emn vmn 0 vm 0 -1
Xs vm vmn sp sn mems_sensor
{subckt(s)}.option noopac
.control
set numdgt=15
ac lin 1 1e6 1e6
let voc = v(sp) - v(sn)
let vmod = v(vm)
print real(voc) imag(voc) real(vmod)
.endc
.end
""")
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == 0 and "Error" not in p.stdout + p.stderr, f"{deck}: {p.stdout}{p.stderr}"
    got = dict(re.findall(r"^(\S+) = (\S+?)(?:,|$)", p.stdout, re.M))
    voc = complex(float(got["real(voc)"]), float(got["imag(voc)"]))
    return voc, float(got["real(vmod)"])


@pytest.mark.parametrize("s", SENSORS, ids=["bench", "moved"])
def test_k_oc_by_simulation(tmp_path, s):
    voc, vm = v_oc(tmp_path, s, "k")
    assert vm == pytest.approx(s.vm, rel=1e-12)
    k = voc / vm
    print(f"k_oc: simulation {k.real:.12g}, formula {k_oc(s):.12g}")
    # in phase with Vm (a swapped half bridge gives -k_oc) and equal to 4 dC / (2 C0 + Cp)
    assert abs(k.imag) < REL * abs(k.real)
    assert k.real == pytest.approx(k_oc(s), rel=REL, abs=0)


@pytest.mark.parametrize("s", SENSORS, ids=["bench", "moved"])
def test_zf_per_nv_by_simulation(tmp_path, s):
    # two runs, dC and dC + DELTA, at the sensor's Vm: the farads per volt of v_oc
    v1, _ = v_oc(tmp_path, s, "dc1")
    v2, _ = v_oc(tmp_path, replace(s, dc=s.dc + DELTA), "dc2")
    f_per_v = DELTA / (v2 - v1).real
    print(f"zF per nV: simulation {f_per_v * 1e12:.12g}, formula {zf_per_nv(s) * 1e12:.12g}")
    # abs=0: pytest.approx's default absolute tolerance (1e-12) is larger than 15 fF/V
    assert f_per_v == pytest.approx(zf_per_nv(s), rel=REL, abs=0)
