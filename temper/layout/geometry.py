"""Array geometry from the kit's rules"""

import math
from dataclasses import dataclass

GRID_UM = 0.005


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID_UM) * GRID_UM, 4)


def snap_up(value):
    """Round a length in um up to the manufacturing grid."""
    return snap(math.ceil(value / GRID_UM - 1e-6) * GRID_UM)


@dataclass(frozen=True)
class Device:
    """Outline of one half-unit device as the kit's Magic generator draws it, centred on its origin; um."""

    w: float
    l: float
    sd_x: float          # centre of each source/drain contact column, +-
    diff_x: float        # outer edge of the source/drain diffusion, +-
    height: float        # poly extent in y, contact included
    gate_bottom: float
    gate_top: float
    poly_contact_y: float
    via: float           # via size of the generator's straps

    @property
    def gate_centre_y(self):
        return (self.gate_bottom + self.gate_top) / 2


def device(w_um, l_um, generator):
    """Outline of a half from the generator's rule set, um."""
    contact = generator["contact_size"]
    top_extra = generator["gate_to_polycont"] + contact / 2 + generator["poly_surround"]
    bottom_extra = generator["gate_extension"]
    height = w_um + top_extra + bottom_extra
    gate_bottom = -height / 2 + bottom_extra
    sd_x = l_um / 2 + generator["gate_to_diffcont"]
    return Device(
        w=w_um,
        l=l_um,
        sd_x=snap(sd_x),
        diff_x=snap(sd_x + contact / 2 + generator["diff_surround"]),
        height=snap(height),
        gate_bottom=snap(gate_bottom),
        gate_top=snap(gate_bottom + w_um),
        poly_contact_y=snap(gate_bottom + w_um + generator["gate_to_polycont"]),
        via=generator["via_size"],
    )


@dataclass(frozen=True)
class Frame:
    """Pitches and clearances of the array, um."""

    tap_width: float      # n-tap strips and both rings
    tap_metal: float      # Metal1 over a tap strip
    contact: float        # tap contact width
    active_space: float
    clearance: float      # device diffusion to tap diffusion, both axes
    pitch_x: float
    pitch_y: float
    nwell_over_tap: float
    nwell_to_ptap: float
    lane_width: float
    lane_pitch: float
    lane_offset: float
    stub_width: float
    track_width: float
    track_pitch: float
    track_clearance: float


def frame(devices, rules, generator):
    """Pitches that hold the largest of the devices, from the kit's DRC values (named as in its deck) and the
    generator's rule set."""
    contact = generator["contact_size"]
    tap_width = snap_up(contact + 2 * generator["diff_surround"])
    tap_metal = snap_up(contact + 2 * generator["metal_surround"])

    # Set diffusion-to-tap clearance and pitches
    clearance = snap_up(max(rules["pSD_c"] + rules["pSD_d"], rules["Act_b"], rules["M1_e"]) + rules["Gat_b"])
    pitch_x = snap(2 * max(dev.diff_x for dev in devices) + 2 * clearance + tap_width)
    height = max(dev.height for dev in devices)
    pitch_y = snap(height + max(rules["Gat_b"], rules["M1_e"], rules["Mn_e"]) + rules["Mn_e"])

    # Size lanes and tracks for Via2 and its end cap
    via = max(dev.via for dev in devices)
    lane_pitch = snap_up(via + max(rules["Mn_e"], rules["Vn_b"]))
    stub_width = snap_up(via + 2 * rules["Vn_c1"])
    return Frame(
        tap_width=tap_width,
        tap_metal=tap_metal,
        contact=contact,
        active_space=rules["Act_b"],
        clearance=clearance,
        pitch_x=pitch_x,
        pitch_y=pitch_y,
        nwell_over_tap=rules["NW_e1"],
        nwell_to_ptap=rules["NW_f1"],
        lane_width=via,
        lane_pitch=lane_pitch,
        lane_offset=snap_up(2 * lane_pitch),
        stub_width=stub_width,
        track_width=stub_width,
        track_pitch=snap_up(stub_width + max(rules["Mn_e"], rules["Vn_b"])),
        track_clearance=snap_up(2 * rules["Mn_e"] + rules["M1_e"]),
    )
