# ---------------------------------------------------------------------------
# pending.py  Rows of the sign-off pending list
# ---------------------------------------------------------------------------

from pathlib import Path


def pending_rows(path):
    rows = set()
    if Path(path).exists():
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words and not words[0].startswith("#"):
                rows.add(words[0])
    return rows
