import numpy as np
import pytest

from conftest import write_waves
from measure import MeasureError
from measure.wrdata import read


def test_columns_and_aliases(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_waves(tmp_path / "t.txt", {"time": time, "v(outap)": 2 * time, "i(vdd)": -time})
    waves = read(path)
    assert waves.scale_name == "time"
    assert waves.names == ["time", "v(outap)", "i(vdd)"]
    assert np.allclose(waves.scale, time)
    assert np.allclose(waves.column("outap", "v"), 2 * time)
    assert np.allclose(waves.column("V(OUTAP)"), 2 * time)
    assert np.allclose(waves.column("vdd", "i"), -time)


def test_complex_pairs(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    gain = np.array([3 - 4j, 1 + 2j, -0.5 + 0j])
    path = write_waves(tmp_path / "ac.txt", {"frequency": frequency, "v(loop)": gain, "mag(v(loop))": abs(gain)})
    waves = read(path)
    assert waves.names == ["frequency", "v(loop)", "mag(v(loop))"]
    assert np.allclose(waves.column("loop", "v"), gain)
    assert np.isrealobj(waves.column("mag(v(loop))"))


def test_long_names_keep_their_separator(tmp_path):
    path = tmp_path / "long.txt"
    path.write_text(" time            v(a_very_long_node_name) v(in)          \n"
                    " 0.00000000e+00  2.50000000e-01  5.00000000e-01 \n"
                    " 1.00000000e-12  2.60000000e-01  5.00000000e-01 \n")
    assert np.allclose(read(path).column("a_very_long_node_name", "v"), [0.25, 0.26])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("  \n\n", "empty file"),
    (" time v(a)\n", "no data rows"),
    (" 0.0 1.0\n 1.0 2.0\n", "no column names"),
    (" time v(a)\n 0 1\n 1 2 3\n", "3 fields"),
    (" time v(a)\n 0 1\n 1\n", "1 fields"),
    (" time v(a)\n 0 1\n 1 x2\n", "not a number"),
    (" time v(a)\n 0 1\n 1 nan\n", "not finite"),
    (" time v(a) time v(b)\n 0 1 0 2\n", "repeats"),
    (" time v(a)\n 0 1\n time v(a)\n 1 2\n", "not a number"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read(tmp_path / "absent.txt")


def test_absent_column_fails(tmp_path):
    path = write_waves(tmp_path / "t.txt", {"time": [0, 1], "v(a)": [0, 1]})
    with pytest.raises(MeasureError, match="no column outbp"):
        read(path).column("outbp", "v")
