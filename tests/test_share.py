# --------------------------------------------------------------------------
# test_share.py
# Share bench crossings and stage count
# --------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.waveform import MeasureError

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "share" / "share.py"
SPEC = importlib.util.spec_from_file_location("share", SOURCE)
share = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(share)


def damped(time, amplitude, offset=0.0):
    """A damped sine that starts at 4 ns and first crosses zero at 4 ns plus half a period."""
    phase = np.clip(time - 4e-9, 0, None)
    return offset + amplitude * np.sin(2 * np.pi * 225e6 * phase) * np.exp(-1.6e8 * phase)


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_crossing_after_the_first_lobe():
    time = np.linspace(0, 14e-9, 2801)
    expected = 4e-9 + 0.5 / 225e6
    assert share.lobe_crossing(time, damped(time, 2e-3)) == pytest.approx(expected, abs=2e-12)


def test_crossing_of_a_negative_lobe_on_an_offset():
    time = np.linspace(0, 14e-9, 2801)
    expected = 4e-9 + 0.5 / 225e6
    assert share.lobe_crossing(time, damped(time, -0.3, offset=0.02)) == pytest.approx(expected, abs=2e-12)


def test_stages_counted_from_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt postamp a b\nr1 y5p y6p 1\n.ends\n"
                       ".subckt tcomp inp inn\nr1 y1p y1n 1\nr2 y2p y2n 1\nr3 y3p y3n 1\n.ends\n")
    assert share.comparator_stages(netlist) == 3


# --------------------------------------------------------------------------
# Refused inputs
# --------------------------------------------------------------------------

def test_a_flat_node_is_refused():
    time = np.linspace(0, 14e-9, 2801)
    with pytest.raises(MeasureError):
        share.lobe_crossing(time, np.zeros_like(time))


def test_a_netlist_without_the_comparator_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt postamp a b\nr1 y1p y1n 1\n.ends\n")
    with pytest.raises(share.BenchError):
        share.comparator_stages(netlist)
