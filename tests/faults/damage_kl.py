"""A device one grid step narrower in a layout: the LVS damage every block must fail.

    $PYTHON_EXE damage_kl.py GDS BLOCK CIRCUITS CONTROL_OUT DAMAGED_OUT

The damage, by one rule for every block: the lowest, then leftmost, MOS gate (GatPoly
over Activ, in the block's frame) that can be cut alone. Its Activ is notched one 5 nm
grid step deep at the gate's end along W, across the gate and 0.07 um beyond each side
(Gat.d: poly left over field keeps 0.07 from the source and drain), so its W shrinks by
one step and no other device moves.

A device generator's cell is placed many times (every finger of one size shares it), so
each cell on the way down from the block that is placed more than once is replaced, for
this one instance, by a copy of its own. CIRCUITS (comma-separated) are the schematic's
subcircuit names: LVS pairs a cell of that name with its subcircuit, so such a cell is
never copied, and a gate under one placed more than once is passed over. CONTROL_OUT is
the layout with the copies and no notch (it must still match: the copies change nothing
LVS sees); DAMAGED_OUT adds the notch. Prints `PAVO-DAMAGE <what was cut>`."""
import sys
from collections import Counter

import klayout.db as db

ACTIV, GATPOLY = (1, 0), (5, 0)
GRID_UM = 0.005
GAT_D_UM = 0.07             # Gat.d: GatPoly space to Activ


def placements(ly, top):
    """{cell index: times placed under top} (array members counted)."""
    n = Counter()

    def walk(cell, mult):
        for inst in cell.each_inst():
            k = mult * (inst.size() if inst.is_regular_array() else 1)
            n[inst.cell_index] += k
            walk(ly.cell(inst.cell_index), k)
    walk(top, 1)
    return n


def candidates(ly, top, act_li, poly_li):
    """[(bottom, left, gate box in the top frame, gate box in its cell, path)] of every MOS
    gate, lowest then leftmost first; path: the instance elements from top to its Activ's cell."""
    out, polys = [], {}
    it = top.begin_shapes_rec(act_li)
    while not it.at_end():
        cell = ly.cell(it.cell_index())
        act = db.Region(it.shape().polygon) if it.shape().is_box() or it.shape().is_polygon() else db.Region()
        if cell.cell_index() not in polys:
            polys[cell.cell_index()] = db.Region(cell.begin_shapes_rec(poly_li))
        poly = polys[cell.cell_index()]
        for g in (act & poly).merged().each():
            box = g.bbox()
            frame = box.transformed(it.trans())
            out.append((frame.bottom, frame.left, frame, box, list(it.path())))
        it.next()
    return sorted(out, key=lambda c: (c[0], c[1]))


def unique_path(ly, top, path, placed, circuits):
    """Walk the path from top, copying each cell placed more than once, for this instance;
    returns the cell the Activ lies in, or None when a subcircuit cell placed more than once
    (or an array) is on the way."""
    parent = top
    for el in path:
        inst = next((i for i in parent.each_inst()
                     if i.cell_index == el.cell_inst().cell_index and i.trans == el.cell_inst().trans), None)
        if inst is None or inst.is_regular_array():
            return None
        child = ly.cell(inst.cell_index)
        if placed[child.cell_index()] > 1:
            if child.name in circuits:
                return None
            copy = ly.create_cell(f"{child.name}_wl")
            copy.copy_shapes(child)
            copy.copy_instances(child)
            inst.cell_index = copy.cell_index()
            child = copy
        parent = child
    return parent


def main(gds, block, circuits, control_out, dmg_out):
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(block)
    act_li, poly_li = ly.layer(*ACTIV), ly.layer(*GATPOLY)
    step = int(round(GRID_UM / ly.dbu))
    side = int(round(GAT_D_UM / ly.dbu))
    circuits = set(circuits.split(","))
    placed = placements(ly, top)
    for _, _, frame, g, path in candidates(ly, top, act_li, poly_li):
        cell = unique_path(ly, top, path, placed, circuits)
        if cell is None:
            continue
        poly = db.Region(cell.begin_shapes_rec(poly_li))
        # the gate's end along W is where its poly runs on past the Activ (an end cap): the
        # first of top, bottom, right, left that has one
        ends = {"top": (db.Box(g.left, g.top, g.right, g.top + step),
                        db.Box(g.left - side, g.top - step, g.right + side, g.top)),
                "bottom": (db.Box(g.left, g.bottom - step, g.right, g.bottom),
                           db.Box(g.left - side, g.bottom, g.right + side, g.bottom + step)),
                "right": (db.Box(g.right, g.bottom, g.right + step, g.top),
                          db.Box(g.right - step, g.bottom - side, g.right, g.top + side)),
                "left": (db.Box(g.left - step, g.bottom, g.left, g.top),
                         db.Box(g.left, g.bottom - side, g.left + step, g.top + side))}
        end = next((e for e, (probe, _) in ends.items() if not (poly & db.Region(probe)).is_empty()), None)
        if end is None:
            continue
        notch = ends[end][1]
        w, l = (g.height(), g.width()) if end in ("top", "bottom") else (g.width(), g.height())
        ly.write(control_out)
        act = db.Region(cell.shapes(act_li))
        cell.shapes(act_li).clear()
        cell.shapes(act_li).insert((act - db.Region(notch)).merged())
        ly.write(dmg_out)
        um = ly.dbu
        print(f"PAVO-DAMAGE {cell.name}: the gate at ({frame.left * um:.3f}, {frame.bottom * um:.3f}) of {block} "
              f"drawn W {w * um:.3f} -> {(w - step) * um:.3f} um (notched at its {end} end), L {l * um:.3f} um")
        return
    sys.exit(f"no MOS gate of {block} can be cut alone")


if __name__ == "__main__":
    main(*sys.argv[1:6])
