# ---------------------------------------------------------------------------
# cells.py  Cells that Jiload studies and characterises
# ---------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    role: str
    characterised: bool


# name        role        characterised in this release
CELLS = (
    Cell("a21oi_1", "studied", True),
    Cell("mux2_1",  "studied", True),
    Cell("fa_1",    "studied", True),
    Cell("ebufn_2", "studied", True),
    Cell("buf_8",   "studied", True),
    Cell("dfxtp_1", "studied", True),
    Cell("inv_1",   "helper",  True),
    Cell("nand2_1", "helper",  True),
)

ALL = tuple(cell.name for cell in CELLS)
CHARACTERISED = tuple(cell.name for cell in CELLS if cell.characterised)
