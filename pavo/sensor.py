"""The MEMS sensor model: a bench part, not a block (ideal elements allowed).

Fully differential: each sense node is the middle of a half bridge of two
sense capacitors C0 +- dC driven by +Vm and -Vm (seed paper, Fig. 26.2.2);
the INN half bridge carries the opposite dC. Each sense node also sees the
parasitic Cp to ground. Per sense node

    Vsense = 2 dC Vm / (2 C0 + Cp + Cgs + Cgd),   Cgs + Cgd = (2/3 L + 2 Lov) W

so the differential signal is twice that."""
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


def gate_cap(w, l, lov, cox):
    """Cgs + Cgd of one input device in saturation: (2/3 L + 2 Lov) W Cox."""
    return (2.0 / 3.0 * l + 2 * lov) * w * cox


def subckt(s: Sensor) -> str:
    """SPICE subcircuit: ports VM VMN (modulation drives) SP SN (sense nodes)."""
    return f"""* MEMS sensor: differential half bridges C0+-dC, parasitic Cp (bench part)
.subckt mems_sensor VM VMN SP SN
Ca VM SP {s.c0 + s.dc:.6g}
Cb VMN SP {s.c0 - s.dc:.6g}
Cc VM SN {s.c0 - s.dc:.6g}
Cd VMN SN {s.c0 + s.dc:.6g}
Cps SP 0 {s.cp:.6g}
Cpn SN 0 {s.cp:.6g}
.ends mems_sensor
"""
