# ---------------------------------------------------------------------------
# test_extract.py  Cell extraction and its netlist checks
# ---------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from jiload import cli, kit
from jiload.extract import cells as extract
from jiload.extract.cells import ExtractError

CASES = Path(__file__).parent / "cases" / "extract"
INV = "sky130_fd_sc_hd__inv_1"
INV_PINS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
DFF = "sky130_fd_sc_hd__dfxtp_1"


# ---------------------------------------------------------------------------
# Magic runs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    base = tmp_path_factory.mktemp("extract")
    out, run = base / "out", base / "run"
    summaries, failures = extract.extract_all(["inv_1", "dfxtp_1"], out, run)
    return out, run, summaries, failures


def test_inv_1_extracts(extracted):
    out, run, summaries, failures = extracted
    assert INV not in failures
    assert summaries[INV].ports == INV_PINS
    assert summaries[INV].devices == 2


def test_netlist_is_magic_output_unchanged(extracted):
    out, run, _, _ = extracted
    published = out / f"{INV}.spice"
    assert published.read_bytes() == (run / INV / f"{INV}.spice").read_bytes()
    assert (run / INV / f"{INV}.ext").is_file()
    assert (run / INV / "magic.log").is_file()
    assert not list(out.glob("*.ext"))


def test_summary_file_matches_netlist(extracted):
    out, _, _, _ = extracted
    record = json.loads((out / "summary.json").read_text())["cells"][INV]
    values = re.findall(r"^C\S+ \S+ \S+ ([0-9.]+)f?$", (out / f"{INV}.spice").read_text(), re.MULTILINE)
    assert record["capacitors"] == len(values)
    assert record["capacitance_ff"] == pytest.approx(sum(float(value) for value in values), abs=1e-6)
    assert record["ports"] == INV_PINS


def test_dfxtp_1_extracts(extracted):
    _, _, _, failures = extracted
    assert DFF not in failures, failures[DFF]


def test_made_up_cell_fails_naming_it(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    stale = out / "sky130_fd_sc_hd__nosuch_1.spice"
    stale.write_text("* left from an earlier run\n")
    with pytest.raises(ExtractError, match=r"sky130_fd_sc_hd__nosuch_1: layout .* is missing"):
        extract.extract_cells(["nosuch_1"], out, tmp_path / "run")
    assert not stale.exists()


def test_script_fails_on_missing_layout(tmp_path):
    with pytest.raises(ExtractError, match="nosuch_1: Magic exited with status 1"):
        extract.run_magic("nosuch_1", tmp_path / "run")
    assert "Error: layout" in (tmp_path / "run" / "magic.log").read_text()


def test_cell_missing_from_lef_fails(tmp_path):
    with pytest.raises(ExtractError, match=f"{INV}: the kit LEF has no MACRO"):
        extract.extract_cell("inv_1", tmp_path / "out", tmp_path / "run", pins={})


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        extract.extract_cells(["inv_1"], tmp_path / "out", tmp_path / "run", kit_name="nokit")


def test_command_reports_unknown_kit(tmp_path, capsys):
    status = cli.main(["cells", "--kit", "nokit", "--out", str(tmp_path / "out"),
                       "--run", str(tmp_path / "run")])
    assert status == 1
    assert "nokit" in capsys.readouterr().err


def test_magic_missing_from_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="magic is not on PATH"):
        extract.run_magic("inv_1", tmp_path / "run")


@pytest.mark.parametrize("text, jobs", [("1", 1), ("3", 3)])
def test_job_count(monkeypatch, text, jobs):
    monkeypatch.setenv("JILOAD_JOBS", text)
    assert extract.job_count() == jobs


@pytest.mark.parametrize("text", ["0", "-2", "two", ""])
def test_bad_job_count_fails(monkeypatch, text):
    monkeypatch.setenv("JILOAD_JOBS", text)
    with pytest.raises(ExtractError, match="JILOAD_JOBS"):
        extract.job_count()


# ---------------------------------------------------------------------------
# Netlist checks
# ---------------------------------------------------------------------------

def test_good_netlist_passes():
    summary = extract.check_netlist(CASES / "good.spice", "inv_1", INV_PINS)
    assert summary.ports == ["Y", "A", "VPWR", "VGND", "VPB", "VNB"]
    assert summary.devices == 2
    assert summary.capacitors == 4
    assert summary.capacitance_ff == pytest.approx(1.52)


def test_one_device_passes():
    summary = extract.check_netlist(CASES / "one_device.spice", "inv_1", INV_PINS)
    assert (summary.devices, summary.capacitors, summary.capacitance_ff) == (1, 0, 0.0)


@pytest.mark.parametrize("case, fault", [
    ("no_devices",           "has no transistor"),
    ("no_ends",              "0 .ends cards"),
    ("no_subckt",            "0 .subckt cards"),
    ("two_subckts",          "2 .subckt cards"),
    ("wrong_name",           ".subckt is sky130_fd_sc_hd__inv_2"),
    ("missing_port",         r"missing: VNB; extra: none"),
    ("extra_port",           r"missing: none; extra: B"),
    ("bad_model",            r"outside the known device models: sky130_fd_pr__nfet_g5v0d10v5 \(X0\)"),
    ("short_device",         "line 4: unparsed device line"),
    ("garbled_capacitor",    "line 5: unparsed capacitor line"),
    ("resistor",             "line 5: unparsed line: R0"),
    ("after_ends",           "line 6: element outside the subckt"),
    ("leading_continuation", "line 1 continues nothing"),
])
def test_garbled_netlist_fails(case, fault):
    with pytest.raises(ExtractError, match=f"^{INV}: .*{fault}"):
        extract.check_netlist(CASES / f"{case}.spice", "inv_1", INV_PINS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractError, match="was not written"):
        extract.check_netlist(tmp_path / "none.spice", "inv_1", INV_PINS)


@pytest.mark.parametrize("text, femtofarads", [
    ("0.5f", 0.5), ("20a", 0.02), ("0.001p", 1.0), ("0", 0.0), ("1e-15", 1.0), ("2F", 2.0),
])
def test_capacitance_units(text, femtofarads):
    assert extract.spice_number(text, -15) == pytest.approx(femtofarads)


@pytest.mark.parametrize("text", ["0.5fx", "f", "1.2.3f", ""])
def test_garbled_number(text):
    assert extract.spice_number(text, -15) is None


# ---------------------------------------------------------------------------
# Log and LEF
# ---------------------------------------------------------------------------

def test_clean_log_passes():
    extract.check_log(CASES / "log_clean.txt", "inv_1")


@pytest.mark.parametrize("case, line", [
    ("log_error",     "line 2: Error parsing"),
    ("log_not_found", "line 3: Device model .* not found"),
])
def test_log_fault_fails(case, line):
    with pytest.raises(ExtractError, match=f"{INV}: .*{line}"):
        extract.check_log(CASES / f"{case}.txt", "inv_1")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ExtractError, match="Magic log .* is missing"):
        extract.check_log(tmp_path / "magic.log", "inv_1")


def test_lef_pins():
    pins = extract.lef_pins(CASES / "two_macros.lef", [INV, "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nosuch_1"])
    assert pins == {INV: ["A", "Y", "VPWR"], "sky130_fd_sc_hd__nand2_1": ["B"]}


def test_kit_lef_pins():
    pins = extract.lef_pins(kit.kit_lef(), [INV])
    assert sorted(pins[INV]) == INV_PINS


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ExtractError, match="LEF .* is missing"):
        extract.lef_pins(tmp_path / "none.lef", [INV])
