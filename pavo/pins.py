"""A block's pins as its users meet them: their order, and where they are drawn.

The kit's LVS deck pairs top-level pins by name, so two things it never judges are held
here, each on today's files:

* the order: every bench, every parent block and the extracted netlist instantiate a
  block by position, so the symbol's pin order, the schematic netlist's `.subckt` line,
  the layout's ports (Magic's extracted `.subckt` line, in the port order the script
  gives) and block.yaml `pins` (the benches' order) must be one list;
* the labels: one label per pin in the block's own cell, on a net that reaches a device
  (a contact or a MIM plate), and every LEF port of the pin on that same net. KLayout
  keeps, of two labels of a name, the one on the net with devices and drops a device-free
  stub, which would still be a LEF port that a parent wires to.

The label check runs in KLayout's interpreter ($PYTHON_EXE), as `python pins.py _kl_labels
...`: it imports klayout lazily, and nothing of pavo."""
from __future__ import annotations

import re
import sys
from pathlib import Path

# GDS layer numbers of IHP SG13G2 (the kit deck's layers_definitions.lvs): drawing
# datatype 0, pin 2, text 25
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
# the conducting stack, bottom up: (layer, via, layer above); a contact (Cont) lands on
# Metal1 from a device's diffusion or poly
VIAS = [(8, 19, 10), (10, 29, 30), (30, 49, 50), (50, 66, 67), (67, 125, 126), (126, 133, 134)]
CONT, MIM, VMIM = 6, 36, 129


def symbol_pins(sym: Path) -> list[str]:
    """The pins of an xschem symbol in the order of its pin boxes (`B 5 ... {name=X ...}`),
    the order xschem writes the block's `.subckt` line and every instance line in."""
    return re.findall(r"^B 5 [^{]*\{[^}]*?\bname=([^\s}]+)", Path(sym).read_text(), re.M)


def order_problems(orders: dict[str, list[str]]) -> list[str]:
    """One line per source whose pin order differs from the first source's (the reference):
    the ports that moved, by name, or the pins one has and the other lacks."""
    (ref_name, ref), *rest = orders.items()
    out = []
    for name, have in rest:
        if have == ref:
            continue
        if sorted(have) != sorted(ref):
            out.append(f"{name} has pins {' '.join(sorted(set(have) - set(ref))) or '-'} that the {ref_name} lacks "
                       f"and lacks {' '.join(sorted(set(ref) - set(have))) or '-'}")
            continue
        moved = [p for p, q in zip(have, ref) if p != q]
        verb = "swapped" if len(moved) == 2 else "out of order"
        out.append(f"{name}: ports {' and '.join(moved) if len(moved) == 2 else ' '.join(moved)} {verb} against "
                   f"the {ref_name} ({' '.join(have)} against {' '.join(ref)})")
    return out


def lef_ports(lef: Path, macro: str) -> dict[str, list[tuple[str, tuple[float, ...]]]]:
    """{pin: [(layer, (x1, y1, x2, y2) um), ...]} of a Magic LEF macro; a pin with two
    PORT groups lists the rectangles of both."""
    text = Path(lef).read_text()
    m = re.search(rf"^\s*MACRO {re.escape(macro)}\b(.*?)^\s*END {re.escape(macro)}\b", text, re.M | re.S)
    if not m:
        raise ValueError(f"{lef}: no MACRO {macro}")
    out = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", m.group(1), re.M | re.S):
        rects, layer = [], None
        for line in pm.group(2).splitlines():
            t = line.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                rects.append((layer, tuple(float(v) for v in t[1:5])))
        out[pm.group(1)] = rects
    return out


# ================================================================ KLayout side
def _kl_labels(gds: str, cell: str, lef: str, pins: str) -> None:
    """Print one `PAVO-LABEL <pin> ok|<problem>` line per pin, then PAVO-LABELS-DONE."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        print(f"PAVO-LABEL * no cell {cell} in {gds}")
        return
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    reg = {n: l2n.make_layer(ly.layer(n, 0), f"L{n}") for n in {n for v in VIAS for n in v} | {CONT, MIM, VMIM}}
    for n in reg:
        l2n.connect(reg[n])
    l2n.connect(reg[CONT], reg[8])
    for lo, via, up in VIAS:
        l2n.connect(reg[lo], reg[via])
        l2n.connect(reg[via], reg[up])
    # a MIM capacitor's bottom plate is Metal5 under MIM, its top plate reached by Vmim from
    # TopMetal1: the MIM layer joined to both counts a pin on a plate as reaching a device
    l2n.connect(reg[67], reg[MIM])
    l2n.connect(reg[MIM], reg[VMIM])
    l2n.connect(reg[VMIM], reg[126])
    l2n.extract_netlist()
    # the block's own labels: text shapes of its top cell on a metal's text layer
    labels = {}
    for name, n in METALS.items():
        li = ly.find_layer(n, 25)
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                labels.setdefault(s.text_string, []).append((name, n, s.text_dpos))
    ports = lef_ports(Path(lef), cell)
    for pin in pins.split():
        have = labels.get(pin, [])
        if len(have) != 1:
            where = ", ".join(f"{lay} ({p.x:.3f}, {p.y:.3f})" for lay, _, p in have) or "none"
            print(f"PAVO-LABEL {pin} {len(have)} labels of the name: {where}")
            continue
        lay, n, p = have[0]
        net = l2n.probe_net(reg[n], p)
        if net is None:
            print(f"PAVO-LABEL {pin} label on {lay} at ({p.x:.3f}, {p.y:.3f}) is on no {lay} shape")
            continue
        dev = any(not l2n.shapes_of_net(net, reg[k], True).is_empty() for k in (CONT, MIM))
        if not dev:
            print(f"PAVO-LABEL {pin} label on {lay} at ({p.x:.3f}, {p.y:.3f}) is on a net that reaches no device")
            continue
        bad = []
        for layer, (x1, y1, x2, y2) in ports.get(pin, []):
            if layer not in METALS:
                bad.append(f"{layer} port")
                continue
            box = db.Region(db.Box(db.DBox(x1, y1, x2, y2).to_itype(ly.dbu)))
            mine = l2n.shapes_of_net(net, reg[METALS[layer]], True)
            if not (box - mine).is_empty():
                bad.append(f"LEF port {layer} ({x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}) off the label's net")
        if not ports.get(pin):
            bad.append("no LEF port")
        print(f"PAVO-LABEL {pin} " + ("; ".join(bad) if bad else "ok"))
    print("PAVO-LABELS-DONE")


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "_kl_labels":
        _kl_labels(*sys.argv[2:6])
    else:
        sys.exit("usage: python pins.py _kl_labels GDS CELL LEF 'PIN PIN ...'")
