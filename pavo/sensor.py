"""The MEMS sensor model: a bench part, not a block (ideal elements allowed).

Fully differential: each sense node is the middle of a half bridge of two
sense capacitors C0 +- dC driven by +Vm and -Vm (seed paper, Fig. 26.2.2);
the INN half bridge carries the opposite dC. Each sense node also sees the
parasitic Cp to ground. Per sense node

    Vsense = 2 dC Vm / (2 C0 + Cp + Cgs + Cgd),   Cgs + Cgd = (2/3 L + 2 Lov) W

so the differential signal is twice that.

The noise reference of every topology (spec/spec.yaml `noise_reference`):
the sensor's open-circuit differential voltage, the brief's Vsense with no
amplifier load and both halves,

    v_oc = 4 dC Vm / (2 C0 + Cp)

An amplifier's input-referred noise is its output noise density divided by
|dVout/dv_oc|, i.e. a noise source in series with the unloaded sensor. The
amplifier's own input capacitance then costs noise, as it costs signal, and a
switched-capacitor front end (no sense node) is measured the same way."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Sensor:
    c0: float = 20e-15      # sense capacitor (brief: 20 fF)
    dc: float = 1e-15       # programmable capacitance change
    cp: float = 20e-15      # parasitic on each sense node
    vm: float = 1.0         # modulation amplitude (square wave +-Vm)


def vsense(s: Sensor, cg: float) -> float:
    """Signal on one sense node for a gate load cg = Cgs + Cgd (brief's formula)."""
    return 2 * s.dc * s.vm / (2 * s.c0 + s.cp + cg)


def k_oc(s: Sensor) -> float:
    """v_oc per volt of Vm: 4 dC / (2 C0 + Cp)."""
    return 4 * s.dc / (2 * s.c0 + s.cp)


def v_oc(s: Sensor) -> float:
    """The sensor's open-circuit differential voltage at its Vm amplitude."""
    return k_oc(s) * s.vm


def zf_per_nv(s: Sensor) -> float:
    """Capacitance resolution per unit of sensor-referred noise: a v_oc noise
    density e gives dC noise e (2 C0 + Cp) / (4 Vm) (F/rtHz per V/rtHz)."""
    return (2 * s.c0 + s.cp) / (4 * s.vm)


def gate_cap(w, l, lov, cox):
    """Cgs + Cgd of one input device in saturation: (2/3 L + 2 Lov) W Cox."""
    return (2.0 / 3.0 * l + 2 * lov) * w * cox


def subckt(s: Sensor, name: str = "mems_sensor") -> str:
    """SPICE subcircuit: ports VM VMN (modulation drives) SP SN (sense nodes)."""
    return f"""* MEMS sensor: differential half bridges C0+-dC, parasitic Cp (bench part)
.subckt {name} VM VMN SP SN
Ca VM SP {s.c0 + s.dc:.6g}
Cb VMN SP {s.c0 - s.dc:.6g}
Cc VM SN {s.c0 - s.dc:.6g}
Cd VMN SN {s.c0 + s.dc:.6g}
Cps SP 0 {s.cp:.6g}
Cpn SN 0 {s.cp:.6g}
.ends {name}
"""
