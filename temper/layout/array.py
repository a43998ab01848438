"""Shapes of the unit-source array"""

from dataclasses import dataclass, field

from .. import placement
from .geometry import snap

HALF_CELL = "cs_half"


@dataclass(frozen=True)
class Box:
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
    name: str
    x: float
    y: float
    site: placement.Site


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    box: Box


@dataclass
class Plan:
    """Everything the Magic script paints and places, in um."""

    device: object
    frame: object
    instances: list = field(default_factory=list)
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ring: dict = field(default_factory=dict)

    def paint(self, layer, xa, ya, xb, yb):
        box = Box.of(layer, xa, ya, xb, yb)
        self.boxes.append(box)
        return box


def _annulus(plan, layer, outer, width, name):
    """Four segments of a ring of the given width inside the outer rectangle."""
    x1, y1, x2, y2 = outer
    segments = {
        "bottom": (x1, y1, x2, y1 + width),
        "top": (x1, y2 - width, x2, y2),
        "left": (x1, y1, x1 + width, y2),
        "right": (x2 - width, y1, x2, y2),
    }
    for side, rect in segments.items():
        plan.ring.setdefault(name, {})[side] = plan.paint(layer, *rect)


def _tap_ring(plan, outer, diffusion, contact, name):
    """Ring of tap diffusion with a contact row and Metal1 along its middle."""
    frame = plan.frame
    _annulus(plan, diffusion, outer, frame.tap_width, name)
    inset = (frame.tap_width - frame.contact) / 2
    _annulus(plan, contact, _grown(outer, -inset), frame.contact, f"{name}_contact")
    inset = (frame.tap_width - frame.tap_metal) / 2
    _annulus(plan, "metal1", _grown(outer, -inset), frame.tap_metal, f"{name}_metal")


def _grown(rect, amount):
    x1, y1, x2, y2 = rect
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def _tap_strip(plan, x, y1, y2):
    """Vertical n-tap between two device columns, joined to the ring by Metal1 only."""
    frame = plan.frame
    low, high = y1 + frame.tap_width + frame.active_space, y2 - frame.tap_width - frame.active_space
    plan.paint("hvnsd", x - frame.tap_width / 2, low, x + frame.tap_width / 2, high)
    inset = (frame.tap_width - frame.contact) / 2
    plan.paint("hvnsc", x - frame.contact / 2, low + inset, x + frame.contact / 2, high - inset)

    # Metal1 abuts the ring's metal; crossing the ring's contact row moves Magic's cuts
    inset = (frame.tap_width + frame.tap_metal) / 2
    plan.paint("metal1", x - frame.tap_metal / 2, y1 + inset, x + frame.tap_metal / 2, y2 - inset)


def _lane_nets(sites, column):
    """Metal3 lanes of a core column, VBP first, then its drain nets by unit."""
    units = sorted({site.unit for site in sites if site.column == column and site.role == "unit"})
    return ["VBP", *(f"X{unit}" for unit in units)]


def build(sites, dev, frame):
    """Plan of the whole array: devices, taps, rings, straps, lanes, tracks and labels."""
    plan = Plan(dev, frame)
    rows, columns = placement.grid_shape(sites)
    width = frame.tap_width

    # Ring and column origins
    ptap_outer = 0.0
    ntap_outer = ptap_outer + width + frame.nwell_to_ptap + frame.nwell_over_tap
    x0 = ntap_outer + width / 2 + frame.pitch_x / 2
    y0 = ntap_outer + width + frame.clearance + dev.height / 2
    plan.x = [snap(x0 + j * frame.pitch_x) for j in range(columns)]
    plan.y = [snap(y0 + i * frame.pitch_y) for i in range(rows)]
    ntap_right = plan.x[-1] + frame.pitch_x / 2 + width / 2
    ntap_top = plan.y[-1] + dev.height / 2 + frame.clearance + width
    ntap = (ntap_outer, ntap_outer, ntap_right, ntap_top)
    nwell = _grown(ntap, frame.nwell_over_tap)
    ptap = _grown(nwell, frame.nwell_to_ptap + width)

    # Wells and rings
    plan.paint("nwell", *nwell)
    _tap_ring(plan, ntap, "hvnsd", "hvnsc", "ntap")
    _tap_ring(plan, ptap, "hvpsd", "hvpsc", "ptap")
    plan.ntap, plan.ptap, plan.nwell = ntap, ptap, nwell
    for j in range(1, columns):
        _tap_strip(plan, plan.x[j] - frame.pitch_x / 2, ntap[1], ntap[3])

    # Devices
    for site in sites:
        plan.instances.append(Instance(f"R{site.row}C{site.column}", plan.x[site.column], plan.y[site.row], site))

    # Straps, lanes and tracks
    lanes = {}
    lane_nets = {column: _lane_nets(sites, column) for column in range(1, columns - 1)}
    for site in sites:
        _strap(plan, site, lanes, lane_nets.get(site.column))
    nets = ["VBP", *sorted({site.net for site in sites if site.role == "unit"}, key=lambda net: int(net[1:]))]
    _tracks(plan, nets, lanes, ptap[3])

    # Supply labels
    bottom = plan.ring["ntap_metal"]["bottom"]
    plan.labels.append(Label("VDD", "metal1", bottom))
    plan.labels.append(Label("VSS", "metal1", plan.ring["ptap_metal"]["bottom"]))
    return plan


def _drain_side(column):
    """-1 where the drain of a core column faces left, +1 where it faces right."""
    return -1 if (column - 1) % 2 == 0 else 1


def _strap(plan, site, lanes, nets):
    """Connections of one device to taps, lanes and its own gate; nets are the lanes of its column."""
    dev, frame = plan.device, plan.frame
    x, y = plan.x[site.column], plan.y[site.row]
    gate_y = y + dev.gate_centre_y
    bridge_half = dev.w / 4
    via = dev.via

    # Source, or both sides of a dummy, to the neighbouring n-tap
    sides = (-1, 1) if site.role == "dummy" else (-_drain_side(site.column),)
    for side in sides:
        plan.paint("metal1", x + side * dev.sd_x, gate_y - bridge_half, x + side * frame.pitch_x / 2, gate_y + bridge_half)
    if site.role == "dummy":
        for side in (-1, 1):
            plan.paint("metal2", x + side * (dev.l / 2 - 2 * via), y + dev.gate_top - via,
                       x + side * (dev.sd_x + via / 2), y + dev.poly_contact_y + via / 2)
        return

    # Drain stub to its lane, gate to the VBP lane
    side = _drain_side(site.column)
    drain_lane = x + side * (dev.sd_x - frame.lane_offset - nets.index(site.net) * frame.lane_pitch)
    gate_lane = x + side * (dev.sd_x - frame.lane_offset)
    reach = frame.stub_width / 2
    plan.paint("metal2", x + side * (dev.sd_x + via / 2), gate_y - reach, drain_lane - side * reach, gate_y + reach)
    plan.paint("via2", drain_lane - via / 2, gate_y - via / 2, drain_lane + via / 2, gate_y + via / 2)
    gate_via_y = y + dev.poly_contact_y
    plan.paint("via2", gate_lane - via / 2, gate_via_y - via / 2, gate_lane + via / 2, gate_via_y + via / 2)
    lanes.setdefault((site.net, drain_lane), []).append(gate_y)
    lanes.setdefault(("VBP", gate_lane), []).append(gate_via_y)


def _tracks(plan, nets, lanes, ptap_top):
    """Metal3 lanes up to one Metal2 track per net above the p-tap ring, with its pin label."""
    frame, via = plan.frame, plan.device.via
    reach = frame.stub_width / 2
    for index, net in enumerate(nets):
        track_y = ptap_top + frame.track_clearance + frame.track_width / 2 + index * frame.track_pitch
        xs = sorted(x for (name, x) in lanes if name == net)
        for x in xs:
            low = min(lanes[(net, x)])
            plan.paint("metal3", x - frame.lane_width / 2, low - reach, x + frame.lane_width / 2, track_y + reach)
            plan.paint("via2", x - via / 2, track_y - via / 2, x + via / 2, track_y + via / 2)
        track = plan.paint("metal2", xs[0] - reach, track_y - frame.track_width / 2, xs[-1] + reach, track_y + frame.track_width / 2)
        plan.labels.append(Label(net, "metal2", Box.of("metal2", track.x1, track.y1, track.x1 + frame.track_width, track.y2)))
