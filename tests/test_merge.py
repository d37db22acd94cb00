# --------------------------------------------------------------------------
# test_merge.py
# Finger merge of an extracted netlist
# --------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge  # noqa: E402
from merge import MergeError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def merged_lines(name):
    text, count, merged = merge.merge_text((CASES / name).read_text())
    return text.split("\n"), count, merged


def instance(lines, name):
    found = [line for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    words = found[0].split()
    return words[1:6], dict(word.split("=", 1) for word in words[6:])


# --------------------------------------------------------------------------
# Known merge
# --------------------------------------------------------------------------

def test_three_fingers_become_one_instance_with_m():
    lines, count, merged = merged_lines("merge_fingers.spice")
    assert count == 7
    terminals, values = instance(lines, "X0")
    assert terminals == ["d1", "g", "s", "b", "sg13_lv_nmos"]
    assert values["m"] == "3"
    assert values["w"] == "5u" and values["l"] == "0.3u"
    assert "ng" not in values

    # X1 is drawn the other way round, so its drain values count on the source side
    assert float(values["ad"]) == pytest.approx(0.95e-12)
    assert float(values["as"]) == pytest.approx((1.7e-12 + 0.95e-12 + 1.7e-12) / 3)
    assert float(values["pd"]) == pytest.approx(5.38e-6)
    assert float(values["ps"]) == pytest.approx((10.68e-6 + 5.38e-6 + 10.68e-6) / 3)
    for name in ("X1", "X2"):
        assert not any(line.split()[:1] == [name] for line in lines)


def test_other_lines_are_kept_and_floating_metal_is_tied():
    lines, _, _ = merged_lines("merge_fingers.spice")
    assert "X5 d1 b cap_cmim l=13.5u w=13.5u" in lines
    assert "Cw0 d1 g 1.5e-15" in lines
    assert "Rfloat0 net_1 0 1e9" in lines
    assert lines.index(".ends pair") > max(index for index, line in enumerate(lines) if "sg13_lv" in line)


def test_fingers_without_junction_areas_stay_apart():
    lines, _, _ = merged_lines("merge_fingers.spice")
    terminals, values = instance(lines, "X6")
    assert values["m"] == "2"
    assert values["as"] == "0" and values["ad"] == "0"


# --------------------------------------------------------------------------
# Fingers that must not merge
# --------------------------------------------------------------------------

def test_fingers_of_different_width_stay_apart():
    lines, _, merged = merged_lines("merge_fingers.spice")
    assert merged == 4
    _, wide = instance(lines, "X3")
    _, narrow = instance(lines, "X4")
    assert wide["w"] == "5u" and "m" not in wide
    assert narrow["w"] == "4.5u" and "m" not in narrow
    assert float(narrow["ad"]) == pytest.approx(0.855e-12)


# --------------------------------------------------------------------------
# Refused input
# --------------------------------------------------------------------------

def test_transistor_line_with_three_terminals_fails():
    with pytest.raises(MergeError, match="not understood"):
        merged_lines("merge_garbled.spice")


def test_unknown_unit_fails():
    with pytest.raises(MergeError, match="not a number"):
        merged_lines("merge_bad_value.spice")


def test_command_line_stops_on_garbled_netlist(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge.main(["merge.py", str(CASES / "merge_garbled.spice"), str(output)]) == 1
    assert not output.exists()
