# ---------------------------------------------------------------------------
# corners.py  Process, voltage and temperature corners
# ---------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_lib: str
    release: str


# name            process  vdd    temp  kit Liberty                                 release
CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_025C_1v80", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib", "first"),
        Corner("ss_n40C_1v60", "ss", 1.60, -40.0, "sky130_fd_sc_hd__ss_n40C_1v60.lib", "next"),
        Corner("ff_n40C_1v95", "ff", 1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95.lib", "next"),
    )
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None
