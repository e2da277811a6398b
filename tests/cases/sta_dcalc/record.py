# ---------------------------------------------------------------------------
# record.py  Recorded OpenSTA logs of the report_dcalc parser tests
# ---------------------------------------------------------------------------
#
# Record the logs again with
#     .venv/bin/python tests/cases/sta_dcalc/record.py

import importlib.util
import shutil
import tempfile
from pathlib import Path

from jiload import kit
from jiload.corners import corner
from jiload.liberty.groups import groups_only
from jiload.sta import dcalc

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
OWN = ROOT / "lib" / "jiload__tt_025C_1v80.lib"


def plans():
    spec = importlib.util.spec_from_file_location("test_sta_dcalc", ROOT / "tests" / "test_sta_dcalc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    tests = plans()
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)

        # kit cells beside the project's groups, cut from its Liberty
        groups = groups_only(OWN, folder / "groups.lib")
        dcalc.run([kit.kit_liberty(corner("tt_025C_1v80")), groups],
                  {"jiload_li1": "jiload__tt_025C_1v80"}, tests.KIT_PLAN, folder / "kit", tests.NS_UNITS)
        shutil.copy(folder / "kit" / "jiload_li1" / "sta.log", HERE / "kit_li1.txt")

        # the ps, fF and ohm case under its own group
        dcalc.run([HERE / "jiload_ps_ff.lib"], {"jiload_li1": "jiload_ps_ff"}, tests.PS_PLAN,
                  folder / "ps", tests.PS_UNITS)
        shutil.copy(folder / "ps" / "jiload_li1" / "sta.log", HERE / "ps_ff_li1.txt")
    print(f"wrote {HERE / 'kit_li1.txt'} and {HERE / 'ps_ff_li1.txt'}")


if __name__ == "__main__":
    main()
