# ==============================================================================
# test_tools.py    Crossings record writer
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import record_crossings  # noqa: E402


def test_record_writes_header_and_table(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| thd | at most -46 |\n")
    output = tmp_path / "crossings.md"
    assert record_crossings.main(str(tmp_path), str(output)) == 0
    text = output.read_text()
    assert text.startswith("# Corner crossings")
    assert "| thd | at most -46 |" in text


def test_record_fails_without_table(tmp_path):
    assert record_crossings.main(str(tmp_path), str(tmp_path / "crossings.md")) == 1
    assert not (tmp_path / "crossings.md").exists()


def test_record_fails_on_garbled_table(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("ngspice: error\n")
    assert record_crossings.main(str(tmp_path), str(tmp_path / "crossings.md")) == 1


def test_reach_lists_every_point(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| q | at most 0.707 |\n")
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "q_low,tt csource=0,0.58,,schematic\n"
        "q_low,tt csource=5p,0.62,,schematic\n"
        "q_high,tt csource=0,0.85,,schematic\n")
    output = tmp_path / "reach.md"
    assert record_crossings.main(str(tmp_path), str(output), "reach") == 0
    text = output.read_text()
    assert text.startswith("# Trim reach")
    assert "| Where | q_low | q_high |" in text
    assert "| tt csource=0 | 0.58 | 0.85 |" in text
    assert "| tt csource=5p | 0.62 |  |" in text


def test_reach_fails_without_values(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| q | at most 0.707 |\n")
    assert record_crossings.main(str(tmp_path), str(tmp_path / "reach.md"), "reach") == 1
    assert not (tmp_path / "reach.md").exists()


import record_drift  # noqa: E402

DRIFT_LOG = """channel tt temp=-40.0: gain_low_db=93.9, f3db_khz=406, peaking_db=0
channel tt temp=27.0: gain_low_db=93.9, f3db_khz=400, peaking_db=0
channel tt temp=125.0: f3db=3.8e5, f3db_khz=380
channel ff_low code=31.0 temp=125.0: f3db_khz=400
channel ff_low code=31.0 temp=27.0: f3db_khz=420
channel ff_low code=31.0 temp=-40.0: f3db_khz=441
row channel_gain, met
"""


def test_drift_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(DRIFT_LOG)
    output = tmp_path / "drift.md"
    assert record_drift.main(str(tmp_path / "run.log"), str(output)) == 0
    text = output.read_text()
    assert "| tt | 13 | 406.0 | 400.0 | 380.0 | +1.5 | -5.0 |" in text
    assert "| ff_low | 31 | 441.0 | 420.0 | 400.0 | +5.0 | -4.8 |" in text


def test_drift_fails_on_missing_temperature(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(DRIFT_LOG.splitlines()[:2]) + "\n")
    assert record_drift.main(str(tmp_path / "run.log"), str(tmp_path / "drift.md")) == 1
    assert not (tmp_path / "drift.md").exists()


def test_drift_fails_on_empty_log(tmp_path):
    (tmp_path / "run.log").write_text("ngspice: error\n")
    assert record_drift.main(str(tmp_path / "run.log"), str(tmp_path / "drift.md")) == 1
