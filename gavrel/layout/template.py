import math
from dataclasses import dataclass

from gavrel.tech import RuleError

DBU = 0.001
# fingers of one device that the placer takes
FINGERS = range(1, 9)

# rules and template sizes that the generators read from the table
USED = (
    "grid", "CoreSite.width", "CoreSite.height", "Rail.width", "Tie.height", "Well.edge", "Metal2.pitch",
    "Act.a", "Act.b", "Act.c", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "pSD.c", "pSD.c1", "pSD.d1", "pSD.i", "pSD.j", "NW.c", "NW.d", "NW.e", "NW.f",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e", "M1.e.width",
    "V1.a", "V1.b", "V1.c", "V1.c1", "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
)


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    """Every size of the cell template and the routing grid, in database units (1 nm)."""

    rules: object
    grid: int
    height: int
    site: int
    rail_half: int
    tie_half: int
    well_edge: int
    n_outer: int
    p_outer: int
    pitch: int
    sd_end: int
    gate_half: int
    endcap: int
    contact: int
    poly_pad: int
    gate_clear: int
    wire: int
    contact_pad: int
    tracks: tuple
    gate_tracks: tuple
    n_top: int
    p_bottom: int
    least_width: int
    bus_n: int
    bus_p: int
    via: int
    via_landing: tuple
    m2_width: int
    m2_landing: tuple
    edge_margin: int
    pin_positions: int
    tie_pitch: int

    @property
    def half(self):
        return self.pitch // 2

    def greatest_width(self, kind):
        """Widest finger of a row: its inner diffusion edge keeps the wells' rules and clears every gate track."""
        return self.n_top - self.n_outer if kind == "n" else self.p_outer - self.p_bottom

    def finger_limits(self):
        """Least and greatest finger width of each row in um, for the size-set loader."""
        limits = {kind: (self.least_width * DBU, self.greatest_width(kind) * DBU) for kind in ("n", "p")}
        return limits | {"fingers": (FINGERS.start, FINGERS.stop - 1), "grid": self.grid * DBU}


def poly_contacts_clear(pitch, poly_pad, gate_half, space):
    """Gat.b between the poly pads of two neighbouring gate contacts, and between a pad and the next gate."""
    return pitch - poly_pad >= space and pitch - poly_pad // 2 - gate_half >= space


def nm(value_um, grid=5):
    value = round(value_um / DBU)
    if value % grid:
        raise TemplateError(f"{value_um} um is off the {grid} nm drawing grid")
    return value


def up(value, grid):
    return int(math.ceil(value / grid)) * grid


def spread(low, high, least_pitch, grid):
    """Tracks from low to high, both ends included, at the least pitch on the grid that fits whole steps."""
    steps = (high - low) // least_pitch
    if steps < 1:
        raise TemplateError("fewer than two routing tracks fit between the contact lines")
    pitch = (high - low) // steps // grid * grid
    return tuple(low + index * pitch for index in range(steps)) + (high,)


def build_template(rules):
    try:
        rules.require(*USED)
    except RuleError as error:
        raise TemplateError(str(error)) from None

    grid = round(rules["grid"] / DBU)

    def r(name):
        return nm(rules[name], grid)

    height = r("CoreSite.height")
    rail_half = r("Rail.width") // 2
    tie_half = r("Tie.height") // 2
    contact = r("Cnt.a")
    via = r("V1.a")
    wire = max(r("M1.a"), contact + 2 * r("M1.c"))
    contact_pad = up(contact // 2 + r("M1.c1"), grid)

    # device rows: outer Activ edges as close to the ties as pSD and the rails allow
    psd_tie = tie_half + r("pSD.c1")
    contact_in = r("Cnt.c") + contact // 2
    n_outer = max(psd_tie + r("pSD.j"), tie_half + r("Act.b"),
                  rail_half + r("M1.e") + wire // 2 - contact_in)
    p_top_psd = height - tie_half - r("pSD.d1")
    p_outer = min(p_top_psd - r("pSD.i"), p_top_psd - r("pSD.c"),
                  height - rail_half - r("M1.e") - wire // 2 + contact_in)
    least_width = contact + 2 * r("Cnt.c")

    # contacted gate pitch; a diffusion break costs one empty gate column
    gate_half = r("Gat.a") // 2
    pitch = r("Gat.a") + 2 * r("Cnt.f") + contact
    if pitch % (2 * grid):
        pitch = up(pitch, 2 * grid)
    sd_end = contact // 2 + r("Cnt.c")
    if pitch - 2 * sd_end < r("Act.b"):
        raise TemplateError("two diffusion ends do not fit between neighbouring gates")
    if pitch // 2 - gate_half - sd_end < 0 or r("Act.c") > pitch - 2 * gate_half - r("Gat.d"):
        raise TemplateError("the source and drain between two gates are shorter than Act.c")

    # tracks anchored on the contact lines of the narrowest finger, so every finger has a contact on a track
    n_line = n_outer + contact_in
    p_line = p_outer - contact_in
    tracks = spread(n_line, p_line, wire + r("M1.b"), grid)
    if 2 * contact_pad - r("M1.b") > pitch:
        raise TemplateError("contact pads two columns apart are closer than M1.b")

    # gate contacts land off the diffusion, Cnt.e from the contact and Gat.d from the pad
    poly_pad = contact + 2 * r("Cnt.d")
    gate_clear = max(poly_pad // 2 + r("Gat.d"), contact // 2 + r("Cnt.e"))
    if not poly_contacts_clear(pitch, poly_pad, gate_half, r("Gat.b")):
        raise TemplateError("poly contacts on neighbouring gates are closer than Gat.b")

    # the wells bound each row's inner edge; the gate tracks are those that clear both rows at their limits
    n_well = r("Well.edge") - max(r("NW.d"), r("pSD.j"))
    p_well = r("Well.edge") + max(r("NW.c"), r("pSD.i"))
    gate_tracks = tuple(y for y in tracks if y - gate_clear >= n_well and y + gate_clear <= p_well)
    if not gate_tracks:
        # no track clears both rows at their well limits, so the rows give way to the track nearest the middle
        middle = (n_well + p_well) // 2
        gate_tracks = (min(tracks, key=lambda y: (abs(y - middle), y)),)
    n_top = min(n_well, min(gate_tracks) - gate_clear)
    p_bottom = max(p_well, max(gate_tracks) + gate_clear)
    if n_top - n_outer < least_width or p_outer - p_bottom < least_width:
        raise TemplateError("a row kept clear of the gate tracks is narrower than the least finger")

    # poly buses outside the rows, Gat.d from the ties and from the device rows
    bus_n = tie_half + r("Gat.d") + gate_half
    bus_p = height - tie_half - r("Gat.d") - gate_half
    if n_outer - (bus_n + gate_half) < r("Gat.d") or (bus_p - gate_half) - p_outer < r("Gat.d"):
        raise TemplateError("the poly buses do not fit between the ties and the device rows")

    # via landings (width across, length along the line), long enough for the least area of a lone landing
    along = via + 2 * r("V1.c1")
    via_landing = (max(via + 2 * r("V1.c"), up(rules["M1.d"] / (along * DBU) / DBU, 2 * grid)), along)
    m2_width = max(up(via + 2 * r("M2.c"), 2 * grid), r("M2.a"))
    m2_landing = (m2_width, max(via + 2 * r("M2.c1"), up(rules["M2.d"] / (m2_width * DBU) / DBU, 2 * grid)))

    # first source or drain position from the cell edge: half of each spacing rule
    edge_margin = max(sd_end + up(r("Act.b") / 2, grid),
                      contact_pad + up(r("M1.b") / 2, grid),
                      m2_width // 2 + up(r("M2.b") / 2, grid),
                      poly_pad // 2 + up(r("Gat.b") / 2, grid) - pitch // 2)

    # a pin run holds two Metal2 routing tracks wherever the cell is placed
    usable = 2 * r("Metal2.pitch") + via + 2 * r("V1.c1") - wire
    pin_positions = int(math.ceil(usable / (pitch // 2))) + 1

    return Template(
        rules=rules, grid=grid, height=height, site=r("CoreSite.width"), rail_half=rail_half,
        tie_half=tie_half, well_edge=r("Well.edge"), n_outer=n_outer, p_outer=p_outer, pitch=pitch,
        sd_end=sd_end, gate_half=gate_half, endcap=r("Gat.c"), contact=contact, poly_pad=poly_pad,
        gate_clear=gate_clear, wire=wire, contact_pad=contact_pad, tracks=tracks, gate_tracks=gate_tracks,
        n_top=n_top, p_bottom=p_bottom, least_width=least_width, bus_n=bus_n, bus_p=bus_p, via=via,
        via_landing=via_landing, m2_width=m2_width, m2_landing=m2_landing, edge_margin=edge_margin,
        pin_positions=pin_positions, tie_pitch=r("CoreSite.width"),
    )
