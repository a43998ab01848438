"""Synthetic array layouts"""

import math

import klayout.db as db

from temper import kit
from temper.check import layers

CELL = "fbdac4_array"
ROWS, COLUMNS = 18, 4
UNITS = 15
W_UM, L_UM = 1.0, 4.0
PITCH_X_UM, PITCH_Y_UM = 7.0, 3.0
GRID_UM = 0.005
DBU_UM = 0.001

LAYERS = ["NWell.drawing", "Activ.drawing", "pSD.drawing", "GatPoly.drawing", "Cont.drawing",
          "Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Metal1.text", "Metal2.text"]


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def box(x1, y1, x2, y2):
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def region(x1, y1, x2, y2):
    return db.Region(box(x1, y1, x2, y2).to_itype(DBU_UM))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def site_position(row, column):
    """Gate centre of a site of the full grid, um."""
    return column * PITCH_X_UM, row * PITCH_Y_UM


def array_centre():
    """Centre of the gate outlines of the full grid, um."""
    x, y = site_position(ROWS - 1, COLUMNS - 1)
    return x / 2, y / 2


def sites():
    """(row, column) of the full grid to (unit, half); unit 0 is the master, None a dummy."""
    core_rows, core_columns = ROWS - 2, COLUMNS - 2
    pairs = [((row, column), (core_rows - 1 - row, core_columns - 1 - column))
             for row in range(core_rows // 2) for column in range(core_columns)]
    found = {(row, column): (None, None) for row in range(ROWS) for column in range(COLUMNS)}

    # Master on the most central pair
    for unit, pair in enumerate(reversed(pairs)):
        for half, (row, column) in enumerate(pair):
            found[(row + 1, column + 1)] = (unit, half)
    return found


def drain_net(unit):
    return "VDD" if unit is None else "VBP" if unit == 0 else f"X{unit}"


def draw_device(shapes, texts, x, y, source, drain, gate, length=L_UM):
    """One PMOS half with its gate centre at (x, y); source labelled on Metal1, drain and gate on Metal2 pads."""
    contact, via, pad = 0.16, 0.19, 0.40
    diffusion = 0.6
    sd_x = length / 2 + diffusion / 2
    gate_contact_y = y + W_UM / 2 + 0.45

    # Diffusion, implant and gate
    shapes["Activ.drawing"].append(box(x - length / 2 - diffusion, y - W_UM / 2, x + length / 2 + diffusion, y + W_UM / 2))
    shapes["pSD.drawing"].append(box(x - length / 2 - diffusion - 0.2, y - W_UM / 2 - 0.2, x + length / 2 + diffusion + 0.2, y + W_UM / 2 + 0.2))
    shapes["GatPoly.drawing"].append(box(x - length / 2, y - W_UM / 2 - 0.2, x + length / 2, gate_contact_y + 0.2))

    # Source
    shapes["Cont.drawing"].append(square(x - sd_x, y, contact))
    shapes["Metal1.drawing"].append(square(x - sd_x, y, 0.3))
    texts.append(("Metal1.text", source, x - sd_x, y))

    # Drain and gate up to their Metal2 pads
    for net, (px, py) in ((drain, (x + sd_x, y)), (gate, (x, gate_contact_y))):
        shapes["Cont.drawing"].append(square(px, py, contact))
        shapes["Metal1.drawing"].append(square(px, py, 0.3))
        shapes["Via1.drawing"].append(square(px, py, via))
        shapes["Metal2.drawing"].append(square(px, py, pad))
        texts.append(("Metal2.text", net, px, py))


def draw_ring(shapes, outer, band, contact, space, shift_left=0.0):
    """Tap band with a contact row and Metal1 along it; the left segment moved out by shift_left um."""
    x1, y1, x2, y2 = outer
    segments = [
        (x1, y1, x2, y1 + band),
        (x1, y2 - band, x2, y2),
        (x1 - shift_left, y1, x1 - shift_left + band, y2),
        (x2 - band, y1, x2, y2),
    ]
    for sx1, sy1, sx2, sy2 in segments:
        shapes["Activ.drawing"].append(box(sx1, sy1, sx2, sy2))
        shapes["Metal1.drawing"].append(box(sx1, sy1, sx2, sy2))

        # Cuts along the segment's middle line
        start = (sx1 + band / 2, sy1 + band / 2)
        end = (sx2 - band / 2, sy2 - band / 2)
        length = max(end[0] - start[0], end[1] - start[1])
        steps = math.ceil(length / (contact + space))
        for step in range(steps + 1):
            share = step / steps
            cx = start[0] + share * (end[0] - start[0])
            cy = start[1] + share * (end[1] - start[1])
            shapes["Cont.drawing"].append(square(cx, cy, contact))


def frame(outer, inset, width):
    """Band of the given width that runs inset from the edge of an (x1, y1, x2, y2) box, as a region."""
    x1, y1, x2, y2 = outer
    inner = inset + width
    return region(x1 + inset, y1 + inset, x2 - inset, y2 - inset) - region(x1 + inner, y1 + inner, x2 - inner, y2 - inner)


def grown(outer, amount):
    x1, y1, x2, y2 = outer
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def tap_band():
    """Width of both tap rings from the kit's contact rules, um."""
    rules = kit.drc_rules()
    return rules["Cnt_a"] + 2 * rules["Cnt_c"]


def outlines():
    """Outer boxes (x1, y1, x2, y2) of the n-tap ring, the NWell and the p-tap ring, um."""
    last_x, last_y = site_position(ROWS - 1, COLUMNS - 1)
    hole = (-PITCH_X_UM / 2, -PITCH_Y_UM / 2, last_x + PITCH_X_UM / 2, last_y + PITCH_Y_UM / 2)
    ntap = grown(hole, tap_band())
    nwell = grown(ntap, 1.0)
    return ntap, nwell, grown(nwell, 1.0 + tap_band())


def write(path, cell=CELL, gap_um=0.0, shift_segment_um=0.0, offsets=None, swap=None, source_nets=None,
          drop_dummy=None, devices=True, labels=True, ring_nets=("VDD", "VSS"), lengths=None,
          master_length=None):
    """Write the array to path; returns path.

    gap_um: length of a gap cut out of the middle of the n-tap ring's bottom segment (tap, cuts, Metal1).
    shift_segment_um: the n-tap ring's left segment moved outward.
    offsets: {unit: (dx, dy)} um, half 0 of that unit moved with its wires; unit 0 is the master.
    swap: (unit_a, unit_b), the drain nets of half 0 of the two units exchanged.
    source_nets: {unit: net}, the source of half 0 of that unit labelled net instead of VDD.
    drop_dummy: (row, column) of an edge site of the full grid left empty.
    devices, labels: False leaves out every device or every label.
    ring_nets: labels of the n-tap and p-tap rings; a ring label other than VDD or VSS leaves that
    name as a stray text outside the rings, so every label is still present.
    lengths: {unit: l_um}, the gate length of half 0 of that unit.
    master_length: the gate length of both halves of the master (unit 0), um.
    """
    rules = kit.drc_rules()
    band, contact, space = tap_band(), rules["Cnt_a"], rules["Cnt_b"]
    ntap, nwell, ptap = outlines()
    offsets, source_nets, lengths = offsets or {}, source_nets or {}, lengths or {}
    shapes = {name: [] for name in LAYERS if name.endswith(".drawing")}
    texts = []

    # Devices
    for (row, column), (unit, half) in sites().items() if devices else ():
        if (row, column) == drop_dummy:
            continue
        x, y = site_position(row, column)
        drain, source = drain_net(unit), "VDD"
        if half == 0:
            dx, dy = offsets.get(unit, (0.0, 0.0))
            x, y = x + dx, y + dy
            if swap and unit in swap:
                drain = drain_net(swap[1] if unit == swap[0] else swap[0])
            source = source_nets.get(unit, source)
        length = lengths.get(unit, L_UM) if half == 0 else L_UM
        if unit == 0 and master_length is not None:
            length = master_length
        draw_device(shapes, texts, x, y, source, drain, "VDD" if unit is None else "VBP", length)

    # n-tap ring inside the NWell
    draw_ring(shapes, ntap, band, contact, space, shift_segment_um)
    shapes["NWell.drawing"].append(box(*nwell))
    texts.append(("Metal1.text", ring_nets[0], ntap[0] + 1.0, ntap[1] + band / 2))

    # p-tap ring 1 um outside the NWell
    draw_ring(shapes, ptap, band, contact, space)
    texts.append(("Metal1.text", ring_nets[1], ptap[0] + 1.0, ptap[1] + band / 2))

    # Stray supply labels outside the rings
    for name in {"VDD", "VSS"} - set(ring_nets):
        texts.append(("Metal1.text", name, ptap[0] - 2.0, ptap[1] - 2.0))

    # Write
    table = layers.layers(LAYERS)
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(cell)
    regions = {name: db.Region([shape.to_itype(DBU_UM) for shape in found]) for name, found in shapes.items()}
    regions["pSD.drawing"] += frame(ptap, -0.1, band + 0.2)

    # Cut the ring gap
    if gap_um:
        middle = (ntap[0] + ntap[2]) / 2
        gap = region(middle - gap_um / 2, ntap[1], middle + gap_um / 2, ntap[1] + band)
        for name in ("Activ.drawing", "Metal1.drawing"):
            regions[name] -= gap
        regions["Cont.drawing"] = regions["Cont.drawing"].not_interacting(gap)

    for name, drawn in regions.items():
        top.shapes(layout.layer(*table[name])).insert(drawn.merged())
    for name, text, x, y in texts if labels else ():
        top.shapes(layout.layer(*table[name])).insert(db.DText(text, snap(x), snap(y)))
    layout.write(str(path))
    return path
