# ---------------------------------------------------------------------------
# techfile.py  Hand values of wire R and C from the Magic technology file
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from jiload import kit

# layer   type group  plane
GROUPS = {
    "li1":  ("allli", "locali"),
    "met1": ("allm1", "metal1"),
    "met2": ("allm2", "metal2"),
}

# Magic extracts with the style's first variant unless told otherwise
VARIANT = "()"

# largest share by which a fitted per-unit value may differ from its hand value
HAND_BOUND = 0.02


class TechError(RuntimeError):
    pass


@dataclass(frozen=True)
class HandValues:
    layer: str
    width_um: float
    sheet_mohm: float
    area_af_um2: float
    perimeter_af_um: float

    @property
    def r_ohm_per_um(self):
        return self.sheet_mohm * 1e-3 / self.width_um

    @property
    def c_af_per_um(self):
        # floor under the wire and one fringe on each side
        return self.area_af_um2 * self.width_um + 2.0 * self.perimeter_af_um


def technology_file(kit_name="sky130A"):
    return kit.kit_dir(kit_name) / "libs.tech" / "magic" / f"{kit_name}.tech"


def extract_section(text):
    """Statements of the extract section that apply to the default variant."""
    statements = []
    inside = False
    active = True
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if not inside:
            if words == ["extract"]:
                inside = True
            continue
        if words == ["end"]:
            return statements
        if words[0] == "style":
            if statements:
                # only the first style is read; Magic starts with it
                return statements
            active = _applies(words[3:] if len(words) > 2 and words[2] == "variants" else ["*"])
            continue
        if words[0] == "variants":
            active = _applies(words[1:])
            continue
        if active:
            statements.append((number, words))
    if not inside:
        raise TechError("the technology file has no extract section")
    raise TechError("the extract section has no end line")


def _applies(variants):
    names = [name for word in variants for name in word.split(",") if name]
    return "*" in names or VARIANT in names


def hand_values(layer, width_um, tech_path=None):
    if layer not in GROUPS:
        raise TechError(f"no hand values for layer {layer!r}")
    tech_path = Path(tech_path) if tech_path else technology_file()
    if not tech_path.is_file():
        raise TechError(f"technology file {tech_path} is missing")
    statements = extract_section(tech_path.read_text(errors="replace"))
    group, plane = GROUPS[layer]

    found = {}

    def keep(key, number, value):
        if key in found:
            raise TechError(f"{tech_path} line {number}: second {key} for {group} in one variant")
        try:
            found[key] = float(value)
        except ValueError:
            raise TechError(f"{tech_path} line {number}: unparsed value {value!r}") from None

    for number, words in statements:
        if words[0] == "resist" and len(words) >= 3 and words[1] == f"({group})/{plane}":
            keep("sheet", number, words[2])
        elif words[0] == "defaultareacap" and words[1:3] == [group, plane] and len(words) == 4:
            keep("area", number, words[3])
        elif words[0] == "defaultperimeter" and words[1:3] == [group, plane] and len(words) == 4:
            keep("perimeter", number, words[3])

    missing = [key for key in ("sheet", "area", "perimeter") if key not in found]
    if missing:
        raise TechError(f"{tech_path} gives no {', '.join(missing)} for {group} on {plane}")
    return HandValues(layer, width_um, found["sheet"], found["area"], found["perimeter"])


def hand_difference(fitted, hand):
    """Share by which a fitted value differs from its hand value."""
    if not hand > 0.0:
        raise TechError(f"hand value {hand!r} is not positive")
    return (fitted - hand) / hand


def within_hand_bound(fitted, hand, bound=HAND_BOUND):
    return abs(hand_difference(fitted, hand)) <= bound
