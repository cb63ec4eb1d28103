from dataclasses import dataclass

# slice template, doc/slice.rst gives the reason for each value
SITE = 0.48
TRACK = 0.42
HEIGHT = 9 * TRACK
RAIL_WIDTH = 0.44
NWELL_BOTTOM = 1.75
NWELL_TOP = 4.17
NWELL_OVERHANG = 0.24
PSD_BAND = (1.76, 3.60)
PSD_TAP = (-0.18, 0.18)
PSD_OVERHANG = 0.07
TAP_ACTIV_VSS = (-0.15, 0.15)
TAP_ACTIV_VDD = (3.63, 3.93)
TAP_CONTACT_VSS = -0.08
TAP_CONTACT_VDD = 3.70
PIN_SPAN = (0.69, 3.09)
# device rows: NMOS Activ starts and PMOS Activ ends here
NMOS_BOTTOM = 0.48
PMOS_TOP = 3.28
METAL2_WIDTH = 0.2
KEEPOUT_EDGE = 0.43
KEEPOUT_SIDE = 0.105
KEEPOUT_LAYERS = ("Metal2", "Metal3", "Metal4")


class TemplateError(ValueError):
    pass


def sites(width):
    count = round(width / SITE)
    if count < 1 or abs(count * SITE - width) > 1e-6:
        raise TemplateError(f"width {width} um is not a whole number of {SITE} um sites")
    return count


def metal2_tracks(width):
    return [round(k * SITE, 3) for k in range(1, sites(width))]


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float


def keepout_faults(width, shapes):
    """shapes: (layer name, Box) pairs in um. Returns the ones that enter the keep-out."""
    faults = []
    eps = 1e-6
    for layer, box in shapes:
        if layer not in KEEPOUT_LAYERS:
            continue
        if box.y1 < KEEPOUT_EDGE - eps or box.y2 > HEIGHT - KEEPOUT_EDGE + eps:
            faults.append((layer, box, f"within {KEEPOUT_EDGE} um of the top or bottom edge"))
        elif box.x1 < KEEPOUT_SIDE - eps or box.x2 > width - KEEPOUT_SIDE + eps:
            faults.append((layer, box, f"within {KEEPOUT_SIDE} um of a side"))
    return faults


def track_faults(width, shapes):
    """Metal2 shapes that are not one strap's width centred on one of the slice's tracks.

    shapes are the merged Metal2 shapes, so a strap with its vias is one box."""
    tracks = metal2_tracks(width)
    faults = []
    for layer, box in shapes:
        if layer != "Metal2":
            continue
        centre = (box.x1 + box.x2) / 2
        if not any(abs(centre - x) < 1e-6 for x in tracks):
            faults.append((layer, box, "off the Metal2 tracks"))
        elif abs(box.x2 - box.x1 - METAL2_WIDTH) > 1e-6:
            faults.append((layer, box, f"not {METAL2_WIDTH} um wide"))
    return faults
