# --------------------------------------------------------------------------
# test_report.py
# Walk tables from the walk bench's output
# --------------------------------------------------------------------------

import pytest

from meas import report

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_reads_every_walk_figure():
    found = report.figures(CASES / "walk_post.log")
    assert found["delay_20m_ps"] == pytest.approx(3804.0)
    assert found["walk_pp_ps"] == pytest.approx(660.815)


def test_typical_prints_five_points(capsys):
    report.typical(CASES / "walk_post.log")
    lines = capsys.readouterr().out.split("\n")
    assert any("20 mA" in line and "3804" in line for line in lines)
    assert any("661 ps" in line for line in lines)


def test_log_without_a_delay_fails():
    with pytest.raises(SystemExit, match="delay_20m_ps"):
        report.figures(CASES / "walk_post_truncated.log")


def test_corners_lists_a_failed_corner(tmp_path, capsys):
    report.corners([CASES / "walk_post.log", tmp_path / "ss_cold" / "post.log"])
    rows = [line for line in capsys.readouterr().out.split("\n") if line.startswith("| ")]
    assert rows[-2].startswith("| cases |") and rows[-2].endswith("| 661 ps |")
    assert rows[-1].startswith("| ss_cold |") and "failed" in rows[-1]


def spec_folder(root, late_text, walk_text):
    for bench, text in (("arming_late", late_text), ("walk", walk_text)):
        (root / bench / "tt").mkdir(parents=True)
        (root / bench / "tt" / "post.log").write_text(text)
    (root / "walk" / "tt_sample_1").mkdir()
    return root


def test_window_gives_d_and_the_decision(tmp_path, capsys):
    late = "d_ns = 2.5068\ndecision_ns = 2.4322\nd_after_decision_ns = 0.0746\n"
    walk = "lobe_20m_ns = 6.4706\nd_20m_ns = 2.5136\nwalk_pp_ps = 255.6\n"
    report.window([spec_folder(tmp_path, late, walk)])
    rows = [line for line in capsys.readouterr().out.split("\n") if line.startswith("| tt")]
    assert rows == ["| tt | 2.51 | 2.43 | 0.07 | 6.47 | 2.51 |"]


def test_window_without_the_lobe_fails(tmp_path):
    late = "d_ns = 2.5068\ndecision_ns = 2.4322\nd_after_decision_ns = 0.0746\n"
    with pytest.raises(SystemExit, match="lobe_20m_ns"):
        report.window([spec_folder(tmp_path, late, "walk_pp_ps = 255.6\n")])


def width_run(root, sigma, corners):
    for corner in corners:
        where = root / "spec" / "walk" / f"{corner}_sigma_{sigma}"
        where.mkdir(parents=True)
        (where / "post.log").write_text((CASES / "walk_post.log").read_text())
    return root


def test_widths_name_the_fwhm_of_each_sigma(tmp_path, capsys):
    report.widths([width_run(tmp_path / "a", "0.8493n", ["tt"]), width_run(tmp_path / "b", "1.2740n", ["ss_hot"])])
    rows = [line for line in capsys.readouterr().out.split("\n") if line.startswith("| ") and "ns |" in line]
    assert rows[0].startswith("| 2.0 ns | tt |") and rows[0].endswith("| 661 ps |")
    assert rows[1].startswith("| 3.0 ns | ss_hot |")


def test_widths_without_a_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="did not run"):
        report.widths([tmp_path])
