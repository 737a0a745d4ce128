import math
from dataclasses import dataclass

from gavrel.tech import RuleError

DBU = 0.001

# rules and template sizes that the generators read from the table
USED = (
    "grid", "CoreSite.width", "CoreSite.height", "Rail.width", "Tie.height", "Well.edge", "Metal2.pitch",
    "Act.a", "Act.b", "Act.c", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "pSD.c", "pSD.c1", "pSD.d1", "pSD.i", "pSD.j", "NW.c", "NW.d", "NW.e", "NW.f",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "M1.e",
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
    n_contact: int
    p_contact: int
    pitch: int
    sd_end: int
    gate_half: int
    endcap: int
    poly_pad: int
    gate_clear: int
    contact: int
    pad_width: int
    pad_height: int
    jog_width: int
    track_width: int
    track_end: int
    tracks: tuple
    via: int
    bump_width: int
    m2_width: int
    m2_end: int
    m2_min_length: int
    m1_min_area: int
    edge_margin: int
    pin_positions: int
    tie_pitch: int

    @property
    def half(self):
        return self.pitch // 2

    def levels(self):
        """M2 levels from the nMOS contact row through the tracks to the pMOS contact row."""
        return (self.n_contact,) + self.tracks + (self.p_contact,)

    def n_top_limit(self):
        rules = self.rules
        return self.well_edge - nm(max(rules["NW.d"], rules["pSD.j"]), self.grid)

    def p_bottom_limit(self):
        rules = self.rules
        return self.well_edge + nm(max(rules["NW.c"], rules["pSD.i"]), self.grid)


def nm(value_um, grid=5):
    value = round(value_um / DBU)
    if value % grid:
        raise TemplateError(f"{value_um} um is off the {grid} nm drawing grid")
    return value


def up(value, grid):
    return int(math.ceil(value / grid)) * grid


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

    # device rows: outer Activ edges as close to the ties as pSD and the rails allow
    psd_tie = tie_half + r("pSD.c1")
    pad_height = max(contact + 2 * r("M1.c1"), via + 2 * r("V1.c1"))
    contact_in = r("Cnt.c") + contact // 2
    n_outer = max(psd_tie + r("pSD.j"), tie_half + r("Act.b"),
                  rail_half + r("M1.b") + pad_height // 2 - contact_in)
    p_top_psd = height - tie_half - r("pSD.d1")
    p_outer = min(p_top_psd - r("pSD.i"), p_top_psd - r("pSD.c"),
                  height - rail_half - r("M1.b") - pad_height // 2 + contact_in)
    n_contact = n_outer + contact_in
    p_contact = p_outer - contact_in

    # contacted gate pitch; a diffusion break costs one empty slot
    gate_half = r("Gat.a") // 2
    pitch = r("Gat.a") + 2 * r("Cnt.f") + contact
    if pitch % (2 * grid):
        pitch = up(pitch, 2 * grid)
    sd_end = contact // 2 + r("Cnt.c")
    if pitch - 2 * sd_end < r("Act.b"):
        raise TemplateError("two diffusion ends do not fit between neighbouring gates")
    if pitch // 2 - gate_half - sd_end < 0 or r("Act.c") > pitch - 2 * gate_half - r("Gat.d"):
        raise TemplateError("the source and drain between two gates are shorter than Act.c")

    # pads on the contact rows are big enough for a via and for the Metal1 area
    pad_width = max(contact + 2 * r("M1.c"), via + 2 * r("V1.c"))
    pad_width = up(max(pad_width, rules["M1.d"] / (pad_height * DBU) / DBU), 2 * grid)
    if pitch - pad_width < r("M1.b"):
        raise TemplateError("contact pads of neighbouring sources and drains are closer than M1.b")

    # horizontal Metal1 tracks between the contact rows, spread evenly. A track is as wide as a
    # via landing: six narrower tracks fit, but each via then blocks both neighbouring tracks,
    # and the HiPeR latch routes on five wide tracks and not on six narrow ones.
    bump_width = up(via + 2 * r("V1.c"), 2 * grid)
    track_width = up(max(r("M1.a"), contact + 2 * r("M1.c"), bump_width), 2 * grid)
    low = n_contact + pad_height // 2 + r("M1.b") + track_width // 2
    high = p_contact - pad_height // 2 - r("M1.b") - track_width // 2
    count = (high - low) // (track_width + r("M1.b")) + 1
    if count < 2:
        raise TemplateError("fewer than two routing tracks fit between the device rows")
    step = (high - low) / (count - 1)
    tracks = tuple(low + int(round(i * step / grid)) * grid for i in range(count))
    track_end = max(via // 2 + r("V1.c1"), contact // 2 + r("M1.c1"))
    if pitch - 2 * track_end < r("M1.b"):
        raise TemplateError("track ends two positions apart are closer than M1.b")

    m2_width = up(via + 2 * r("M2.c"), 2 * grid)
    m2_width = max(m2_width, r("M2.a"))
    m2_end = via // 2 + r("M2.c1")
    m2_min_length = up(rules["M2.d"] / (m2_width * DBU) / DBU, 2 * grid)
    if pitch - m2_width < r("M2.b"):
        raise TemplateError("straps on neighbouring sources and drains are closer than M2.b")

    poly_pad = contact + 2 * r("Cnt.d")
    gate_clear = max(poly_pad // 2 + r("Gat.d"), contact // 2 + r("Cnt.e"))
    if pitch - poly_pad < r("Gat.b") or pitch - poly_pad // 2 - gate_half < r("Gat.b"):
        raise TemplateError("poly contacts on neighbouring gates are closer than Gat.b")

    # first source or drain position from the cell edge: half of each spacing rule
    edge_margin = max(sd_end + up(r("Act.b") / 2, grid),
                      pad_width // 2 + up(r("M1.b") / 2, grid),
                      track_end + up(r("M1.b") / 2, grid),
                      m2_width // 2 + up(r("M2.b") / 2, grid),
                      poly_pad // 2 + up(r("Gat.b") / 2, grid) - pitch // 2)

    # a pin crosses two Metal2 routing tracks wherever the cell is placed
    pin_length = 2 * r("Metal2.pitch") + 2 * track_end
    pin_positions = int(math.ceil((pin_length - 2 * track_end) / (pitch // 2))) + 1

    return Template(
        rules=rules, grid=grid, height=height, site=r("CoreSite.width"), rail_half=rail_half,
        tie_half=tie_half, well_edge=r("Well.edge"), n_outer=n_outer, p_outer=p_outer,
        n_contact=n_contact, p_contact=p_contact, pitch=pitch, sd_end=sd_end, gate_half=gate_half,
        endcap=r("Gat.c"), poly_pad=poly_pad, gate_clear=gate_clear, contact=contact,
        pad_width=pad_width, pad_height=pad_height, jog_width=track_width, track_width=track_width,
        track_end=track_end, tracks=tracks, via=via, bump_width=bump_width, m2_width=m2_width, m2_end=m2_end,
        m2_min_length=m2_min_length, m1_min_area=round(rules["M1.d"] / DBU / DBU),
        edge_margin=edge_margin, pin_positions=pin_positions, tie_pitch=r("CoreSite.width"),
    )
