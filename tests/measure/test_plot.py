import numpy as np
import pytest

from conftest import write_waves
from measure import MeasureError
from measure.cli import main
from measure.plot import plot


def test_plot_writes_a_small_png(tmp_path):
    time = np.linspace(0, 100e-9, 201)
    path = write_waves(tmp_path / "w.txt", {"time": time, "v(outap)": 0.7 + 1e6 * time, "v(outan)": 0.7 - 1e6 * time})
    out = tmp_path / "held.png"
    assert main(["plot", str(path), "--out", str(out), "--signals", "outap,outan,outap-outan"]) == 0
    header = out.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 800 and int.from_bytes(header[20:24], "big") == 400


def test_plot_of_an_absent_signal_fails(tmp_path):
    time = np.linspace(0, 100e-9, 201)
    path = write_waves(tmp_path / "w.txt", {"time": time, "v(outap)": time})
    with pytest.raises(MeasureError, match="no column"):
        plot(path, tmp_path / "x.png", ["outbp"])
    assert not (tmp_path / "x.png").exists()
