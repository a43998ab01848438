"""Plan of the unit-source array"""

from dataclasses import dataclass, field

from .. import kit, netlist, placement
from . import geometry
from .geometry import snap

# Half-device cells. The master's is drawn only where its size differs from the units'.
UNIT_CELL = "cs_half"
MASTER_CELL = "master_half"


@dataclass(frozen=True)
class Box:
    """Rectangle of one Magic layer, um."""

    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    @classmethod
    def of(cls, layer, xa, ya, xb, yb):
        """Box with its corners in any order, snapped to the grid."""
        return cls(layer, snap(min(xa, xb)), snap(min(ya, yb)), snap(max(xa, xb)), snap(max(ya, yb)))


@dataclass(frozen=True)
class Instance:
    """Half-unit device placed with its origin at (x, y), um."""

    name: str
    x: float
    y: float
    site: placement.Site
    cell: str
    device: geometry.Device


@dataclass(frozen=True)
class Label:
    """Pin text on a metal layer over a box."""

    text: str
    layer: str
    box: Box


@dataclass(frozen=True)
class Plan:
    """Everything the Magic script places and paints; lengths in um, outlines as (x1, y1, x2, y2)."""

    device: geometry.Device    # half-unit device the kit's generator draws, also every dummy
    master: geometry.Device    # half of the master, equal to device unless the master has its own size
    cells: tuple               # (cell name, Device) of each half-device cell to draw
    frame: geometry.Frame      # pitches and clearances
    x: tuple                   # centre of each grid column
    y: tuple                   # centre of each grid row
    nwell: tuple               # NWell outline
    ntap: tuple                # outer edge of the n-tap ring
    ptap: tuple                # outer edge of the p-tap ring
    instances: tuple           # one Instance per site, in site order
    boxes: tuple               # painted Boxes, in painting order
    labels: tuple              # pin Labels in the schematic's port order
    ring: dict                 # ring segments by ring and side, e.g. ring["ntap_metal"]["bottom"]


@dataclass
class _Sketch:
    """Boxes, ring segments and labels while the plan is drawn."""

    boxes: list = field(default_factory=list)
    ring: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    def paint(self, layer, xa, ya, xb, yb):
        box = Box.of(layer, xa, ya, xb, yb)
        self.boxes.append(box)
        return box


def plan_for(sizing):
    sites = placement.place(sizing.core_rows, sizing.core_columns, sizing.units, sizing.halves)
    generator = kit.generator_rules(sizing.kit)
    device = geometry.device(sizing.half_w_um, sizing.l_um, generator)
    master = geometry.device(sizing.master_half_w_um, sizing.master_l_um, generator)
    frame = geometry.frame((device, master), kit.drc_rules(sizing.kit), generator)
    return build(sites, device, master, frame, sizing.units)


def _annulus(sketch, layer, outer, width, name):
    """Four segments of a ring of the given width inside the outer rectangle."""
    x1, y1, x2, y2 = outer
    segments = {
        "bottom": (x1, y1, x2, y1 + width),
        "top": (x1, y2 - width, x2, y2),
        "left": (x1, y1, x1 + width, y2),
        "right": (x2 - width, y1, x2, y2),
    }
    for side, rect in segments.items():
        sketch.ring.setdefault(name, {})[side] = sketch.paint(layer, *rect)


def _tap_ring(sketch, frame, outer, diffusion, contact, name):
    """Ring of tap diffusion with a contact row and Metal1 along its middle."""
    _annulus(sketch, diffusion, outer, frame.tap_width, name)
    inset = (frame.tap_width - frame.contact) / 2
    _annulus(sketch, contact, _grown(outer, -inset), frame.contact, f"{name}_contact")
    inset = (frame.tap_width - frame.tap_metal) / 2
    _annulus(sketch, "metal1", _grown(outer, -inset), frame.tap_metal, f"{name}_metal")


def _grown(rect, amount):
    x1, y1, x2, y2 = rect
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def _tap_strip(sketch, frame, x, y1, y2):
    """Vertical n-tap between two device columns, joined to the ring by Metal1 only."""
    low, high = y1 + frame.tap_width + frame.active_space, y2 - frame.tap_width - frame.active_space
    sketch.paint("hvnsd", x - frame.tap_width / 2, low, x + frame.tap_width / 2, high)
    inset = (frame.tap_width - frame.contact) / 2
    sketch.paint("hvnsc", x - frame.contact / 2, low + inset, x + frame.contact / 2, high - inset)

    # Stop the Metal1 where it abuts the ring's metal, because crossing the ring's contact row moves Magic's cuts
    inset = (frame.tap_width + frame.tap_metal) / 2
    sketch.paint("metal1", x - frame.tap_metal / 2, y1 + inset, x + frame.tap_metal / 2, y2 - inset)


def _lane_nets(sites, column):
    """Metal3 lanes of a core column, VBP first, then its drain nets by unit."""
    units = sorted({site.unit for site in sites if site.column == column and site.role == "unit"})
    return ["VBP", *(f"X{unit}" for unit in units)]


def build(sites, device, master, frame, units):
    """Plan of the array. The master's halves are drawn at the master's size and every other site at the
    units'; each device is centred on its site, and the frame's pitches hold the larger of the two."""
    sketch = _Sketch()
    rows, columns = placement.grid_shape(sites)
    width = frame.tap_width
    height = max(device.height, master.height)
    cells = ((UNIT_CELL, device),) if master == device else ((UNIT_CELL, device), (MASTER_CELL, master))

    def drawn(site):
        return (MASTER_CELL, master) if site.role == "master" and master != device else (UNIT_CELL, device)

    # Set ring and column origins
    ptap_outer = 0.0
    ntap_outer = ptap_outer + width + frame.nwell_to_ptap + frame.nwell_over_tap
    x0 = ntap_outer + width / 2 + frame.pitch_x / 2
    y0 = ntap_outer + width + frame.clearance + height / 2
    x = tuple(snap(x0 + j * frame.pitch_x) for j in range(columns))
    y = tuple(snap(y0 + i * frame.pitch_y) for i in range(rows))
    ntap_right = x[-1] + frame.pitch_x / 2 + width / 2
    ntap_top = y[-1] + height / 2 + frame.clearance + width
    ntap = (ntap_outer, ntap_outer, ntap_right, ntap_top)
    nwell = _grown(ntap, frame.nwell_over_tap)
    ptap = _grown(nwell, frame.nwell_to_ptap + width)

    # Paint wells, rings and tap strips
    sketch.paint("nwell", *nwell)
    _tap_ring(sketch, frame, ntap, "hvnsd", "hvnsc", "ntap")
    _tap_ring(sketch, frame, ptap, "hvpsd", "hvpsc", "ptap")
    for j in range(1, columns):
        _tap_strip(sketch, frame, x[j] - frame.pitch_x / 2, ntap[1], ntap[3])

    # Place devices
    instances = tuple(Instance(f"R{site.row}C{site.column}", x[site.column], y[site.row], site, *drawn(site))
                      for site in sites)

    # Paint straps, lanes and tracks
    lanes = {}
    lane_nets = {column: _lane_nets(sites, column) for column in range(1, columns - 1)}
    lane_bases = {column: _lane_base(instances, column) for column in lane_nets}
    for instance in instances:
        column = instance.site.column
        _strap(sketch, instance.device, frame, instance.x, instance.y, instance.site, lanes, lane_nets.get(column),
               lane_bases.get(column))
    nets = ["VBP", *sorted({site.net for site in sites if site.role == "unit"}, key=lambda net: int(net[1:]))]
    _tracks(sketch, device, frame, nets, lanes, ptap[3])

    # Label supplies and sort pins into port order
    sketch.labels.append(Label("VDD", "metal1", sketch.ring["ntap_metal"]["bottom"]))
    sketch.labels.append(Label("VSS", "metal1", sketch.ring["ptap_metal"]["bottom"]))
    order = {port: index for index, port in enumerate(netlist.ports(units))}
    labels = tuple(sorted(sketch.labels, key=lambda label: order[label.text]))

    return Plan(device=device, master=master, cells=cells, frame=frame, x=x, y=y, nwell=nwell, ntap=ntap, ptap=ptap,
                instances=instances, boxes=tuple(sketch.boxes), labels=labels, ring=sketch.ring)


def _lane_base(instances, column):
    """Drain contact offset of the shortest device of a core column, um.

    The column's lanes are measured inward from it, so that they run over the gate of every device
    in the column, whichever of the master and the units is the longer.
    """
    return min(instance.device.sd_x for instance in instances
               if instance.site.column == column and instance.site.role != "dummy")


def _drain_side(column):
    """-1 where the drain of a core column faces left, +1 where it faces right."""
    return -1 if (column - 1) % 2 == 0 else 1


def _strap(sketch, device, frame, x, y, site, lanes, nets, lane_base):
    """Straps of the device at (x, y) to its tap, lane and gate. nets are the lanes of its column,
    measured from lane_base (um from the site's centre), and the lane ends are added to lanes."""
    gate_y = y + device.gate_centre_y
    bridge_half = device.w / 4
    via = device.via

    # Join the source, or both sides of a dummy, to the neighbouring n-tap
    sides = (-1, 1) if site.role == "dummy" else (-_drain_side(site.column),)
    for side in sides:
        sketch.paint("metal1", x + side * device.sd_x, gate_y - bridge_half, x + side * frame.pitch_x / 2,
                     gate_y + bridge_half)

    # Tie a dummy's gate to both diffusions
    if site.role == "dummy":
        for side in (-1, 1):
            sketch.paint("metal2", x + side * (device.l / 2 - 2 * via), y + device.gate_top - via,
                         x + side * (device.sd_x + via / 2), y + device.poly_contact_y + via / 2)
        return

    # Run the drain stub to its lane and the gate to the VBP lane
    side = _drain_side(site.column)
    drain_lane = x + side * (lane_base - frame.lane_offset - nets.index(site.net) * frame.lane_pitch)
    gate_lane = x + side * (lane_base - frame.lane_offset)
    reach = frame.stub_width / 2
    sketch.paint("metal2", x + side * (device.sd_x + via / 2), gate_y - reach, drain_lane - side * reach,
                 gate_y + reach)
    sketch.paint("via2", drain_lane - via / 2, gate_y - via / 2, drain_lane + via / 2, gate_y + via / 2)
    gate_via_y = y + device.poly_contact_y
    sketch.paint("via2", gate_lane - via / 2, gate_via_y - via / 2, gate_lane + via / 2, gate_via_y + via / 2)
    lanes.setdefault((site.net, drain_lane), []).append(gate_y)
    lanes.setdefault(("VBP", gate_lane), []).append(gate_via_y)


def _tracks(sketch, device, frame, nets, lanes, ptap_top):
    """Metal3 lanes up to one Metal2 track per net above the p-tap ring, with its pin label."""
    via = device.via
    reach = frame.stub_width / 2
    for index, net in enumerate(nets):
        track_y = ptap_top + frame.track_clearance + frame.track_width / 2 + index * frame.track_pitch
        xs = sorted(x for (name, x) in lanes if name == net)
        for x in xs:
            low = min(lanes[(net, x)])
            sketch.paint("metal3", x - frame.lane_width / 2, low - reach, x + frame.lane_width / 2, track_y + reach)
            sketch.paint("via2", x - via / 2, track_y - via / 2, x + via / 2, track_y + via / 2)
        track = sketch.paint("metal2", xs[0] - reach, track_y - frame.track_width / 2, xs[-1] + reach,
                             track_y + frame.track_width / 2)
        sketch.labels.append(Label(net, "metal2", Box.of("metal2", track.x1, track.y1, track.x1 + frame.track_width,
                                                         track.y2)))
