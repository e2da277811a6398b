# ---------------------------------------------------------------------------
# groups.py  Library header and wire_load groups without cells
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from jiload.liberty import reader

FIRST_GROUP = re.compile(r"^\s*(lu_table_template|cell|type|power_lut_template)\s*\(", re.MULTILINE)


class GroupsError(ValueError):
    pass


def groups_only(liberty, out):
    """Write the library's header and wire_load groups, with no template or cell.

    OpenSTA 3.1.0 takes the pin capacitances of a cell from the last library
    read that holds it, so reading the project's whole Liberty beside the
    kit's would put the project's pin capacitances on the kit's cells. The
    groups are read from this cut instead.
    """
    liberty, out = Path(liberty), Path(out)
    text = liberty.read_text()
    match = FIRST_GROUP.search(text)
    if not match:
        raise GroupsError(f"{liberty}: no template or cell group found")
    head = text[:match.start()].rstrip()
    if "wire_load" not in head:
        raise GroupsError(f"{liberty}: no wire_load group before the first template or cell")

    lines = [f"/* Header and wire_load groups of {liberty.name}, cut by jiload.liberty.groups */"]
    lines += [line for line in head.splitlines() if not line.startswith("/*")]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n}\n")

    # the cut must read back with the same groups
    original = reader.wire_load_groups(reader.read_liberty(liberty))
    cut = reader.wire_load_groups(reader.read_liberty(out))
    if cut != original:
        raise GroupsError(f"{out}: the wire_load groups differ from those of {liberty}")
    return out
