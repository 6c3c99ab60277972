# ------------------------------------------------------------------------------
# test_waveform.py  wrdata reader and waveform helpers
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from samos import waveform


def test_reads_named_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(out) clk\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = waveform.read(path, ["v(out)"])
    assert table["v(out)"].tolist() == [1, 3, 5]
    assert table["time"][-1] == 2e-9


@pytest.mark.parametrize("text, words", [
    ("time out\n0 1\n1 2\n2 x\n", "not a number"),
    ("time out\n0 1\n1 2\n2\n", "columns"),
    ("time other\n0 1\n1 2\n2 3\n", "no column out"),
    ("time out\n0 1\n2 2\n1 3\n", "does not increase"),
    ("time out\n0 1\n", "fewer than two rows"),
    ("time out\n0 1\n1 nan\n2 3\n", "not finite"),
])
def test_garbled_tables_fail(tmp_path, text, words):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=words):
        waveform.read(path, ["out"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such table"):
        waveform.read(tmp_path / "absent.txt", ["out"])


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert waveform.crossings(time, signal, 0.25).tolist() == [0.25, 2.25]
    assert waveform.crossings(time, signal, 0.25, rising=False).tolist() == [1.75, 3.75]


def test_integral_of_ramp_with_interpolated_ends():
    time = np.linspace(0, 1, 11)
    assert waveform.integral(time, 2 * time, 0.05, 0.95) == pytest.approx(0.95 ** 2 - 0.05 ** 2)
    with pytest.raises(waveform.WaveformError):
        waveform.integral(time, time, 0.5, 1.5)
