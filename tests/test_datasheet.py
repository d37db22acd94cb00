# --------------------------------------------------------------------------
# test_datasheet.py
# Datasheet rows, worst picks and refused inputs
# --------------------------------------------------------------------------

import json

import pytest

from meas import datasheet
from meas.datasheet import DatasheetError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]

WALK = {"name": "walk", "figure": "walk.walk_pp_ps", "max": 250, "unit": "ps"}
ARMING = {"name": "arming", "figure": "arming.thr_over_noise", "min": 4, "max": 7, "unit": "x noise"}
POWER = {"name": "power", "figure": "power.p_mw", "max": 25, "unit": "mW", "corners": ["tt"]}
MODEL = {"name": "model_walk", "figure": "model.walk_error_ps", "max": 40, "unit": "ps", "corners": ["tt"]}


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_nominal_and_seed_range_at_a_corner():
    values, units, netlists = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["walk"]["ss_hot"]["nominal"] == pytest.approx(263.0)
    assert values["arming"]["tt"]["nominal"] is None
    assert sorted(values["arming"]["tt"]["seeds"]) == [1, 2, 3]
    assert datasheet.cell_text(values["arming"]["tt"]) == "3.5 to 5.25 (3 seeds)"
    assert datasheet.cell_text(values["walk"]["tt"]) == "255.5"
    assert units["arming"] == "x noise" and netlists["walk"] == "schematic"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    high = [("tt", 240.0), ("ss_hot", 263.0)][::order]
    assert datasheet.worst(high, None, 250) == (263.0, "ss_hot")
    low = [("tt", 53.4), ("ff_cold", 45.5)][::order]
    assert datasheet.worst(low, 45, None) == (45.5, "ff_cold")
    band = [("tt seed 1", 3.5), ("tt seed 2", 6.9)][::order]
    assert datasheet.worst(band, 4, 7) == (3.5, "tt seed 1")
    inside = [("tt", 5.5), ("ss_cold", 6.75)][::order]
    assert datasheet.worst(inside, 4, 7) == (6.75, "ss_cold")


def test_status_against_limits_and_open_items():
    values, _, _ = datasheet.read_values(CASES / "datasheet_values.csv")
    pending = [key for key, _ in datasheet.read_pending(CASES / "datasheet_pending")]
    assert datasheet.judge(WALK, values["walk"], CORNERS, pending) == "missed, open item"
    assert datasheet.judge(WALK, values["walk"], CORNERS, []) == "missed"
    assert datasheet.judge(POWER, values["power"], CORNERS, pending) == "met"
    assert datasheet.judge(dict(WALK, stretch=True), values["walk"], CORNERS, pending) == "stretch, missed"
    assert datasheet.judge(MODEL, {}, CORNERS, pending) == "not run"


def test_table_shows_worst_seed_and_a_row_not_run():
    values, units, _ = datasheet.read_values(CASES / "datasheet_values.csv")
    text = datasheet.electrical_rows([ARMING, MODEL], values, units, CORNERS, [], "abc1234", "schematic")
    arming, model = text.split("\n")[2:]
    assert arming.endswith("| abc1234, schematic |")
    assert model.endswith("| abc1234, Verilog-A model fitted to the schematic |")
    assert "| 3.5 to 5.25 (3 seeds) |" in arming and "| 6.5 to 7.25 (2 seeds) |" in arming
    assert "| 3.5 at tt seed 2 |" in arming and "| missed |" in arming
    cells = model.split(" | ")
    assert cells[3] == "not run" and cells[4:8] == ["", "", "", ""]
    assert cells[-2] == "not run" and not any(character.isdigit() for character in "".join(cells[2:-1]))


def test_pending_items_keep_their_reasons():
    items = datasheet.read_pending(CASES / "datasheet_pending")
    assert items[0] == ("bazxing:spec:walk", "263 ps at ss_hot against 250 ps")
    assert items[-1] == ("model", "the model is not built yet")


# --------------------------------------------------------------------------
# Refused inputs
# --------------------------------------------------------------------------

def test_values_without_a_column_fail():
    with pytest.raises(DatasheetError, match="no column value"):
        datasheet.read_values(CASES / "datasheet_no_value.csv")


def test_value_that_is_not_a_number_fails():
    with pytest.raises(DatasheetError, match=r":3: value '2O3.0' is not a number"):
        datasheet.read_values(CASES / "datasheet_not_a_number.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_pending_item_without_reason_fails():
    with pytest.raises(DatasheetError, match="'model' has no reason"):
        datasheet.read_pending(CASES / "datasheet_pending_garbled")


@pytest.mark.parametrize("report", [{"verdict": "PARTIAL"}, {"verdict": "SIGNOFF PARTIAL"},
                                    {"verdict": "OPEN", "not_run": ["spec"]}, {}])
def test_partial_run_fails(tmp_path, report):
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="whole run|left out"):
        datasheet.read_report(tmp_path)


def test_whole_run_is_read(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN", "not_run": []}))
    assert datasheet.read_report(tmp_path)["verdict"] == "OPEN"


def test_commit_that_is_not_a_hash_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not a hash"):
        datasheet.run_commit(tmp_path, "HEAD~1")


def test_datasheet_without_its_markers_fails():
    text = "<!-- datasheet:begin walk -->\nold\n<!-- datasheet:end walk -->\n"
    assert "new" in datasheet.replace_blocks(text, {"walk": "new"}, "sheet.md")
    with pytest.raises(DatasheetError, match="'noise'"):
        datasheet.replace_blocks(text, {"noise": "new"}, "sheet.md")
