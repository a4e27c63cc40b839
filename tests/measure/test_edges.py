import numpy as np
import pytest

from conftest import write_waves
from measure import MeasureError
from measure.cli import main
from measure.edges import crossing, interval


def gate(time, edges, vdd=1.2, ramp=40e-12):
    """A gate voltage that ramps between 0 and vdd in `ramp`, starting low, toggling at each edge
    (the middle of its ramp)."""
    value = np.zeros_like(time)
    level = 0.0
    for k, edge in enumerate(edges):
        target = vdd if k % 2 == 0 else 0.0
        share = np.clip((time - (edge - ramp / 2)) / ramp, 0, 1)
        value = np.where(time >= edge - ramp / 2, level + (target - level) * share, value)
        level = target
    return value


TIME = np.linspace(0, 100e-9, 20001)


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# CROSSINGS

def test_crossing_of_a_known_ramp():
    time = np.array([0, 1e-9, 2e-9])
    value = np.array([0.0, 0.0, 1.2])
    assert crossing(time, value, 0.6, "rise", 0) == pytest.approx(1.5e-9)
    with pytest.raises(MeasureError):
        crossing(time, value, 0.6, "fall", 0)


def test_interval_of_a_window_and_a_hold():
    # window gate high from 10 to 17.5 ns, reset gate high from 45 to 47.5 ns
    w = gate(TIME, [10e-9, 17.5e-9])
    r = gate(TIME, [45e-9, 47.5e-9])
    assert interval(TIME, w, "rise", w, "fall", 0.6, 0) == pytest.approx(7.5e-9, abs=1e-12)
    assert interval(TIME, w, "fall", r, "rise", 0.6, 0) == pytest.approx(27.5e-9, abs=1e-12)
    # a window twice as long, or a stop edge of the wrong sign, gives another answer
    assert interval(TIME, w, "rise", w, "fall", 0.6, 0) != pytest.approx(15e-9, abs=1e-10)
    assert interval(TIME, w, "fall", r, "fall", 0.6, 0) == pytest.approx(30e-9, abs=1e-12)


def test_interval_starts_after_the_given_time():
    w = gate(TIME, [10e-9, 17.5e-9, 40e-9, 70e-9])
    assert interval(TIME, w, "rise", w, "fall", 0.6, 20e-9) == pytest.approx(30e-9, abs=1e-12)


def test_interval_without_an_edge_fails():
    w = gate(TIME, [10e-9])
    with pytest.raises(MeasureError):
        interval(TIME, w, "rise", w, "fall", 0.6, 0)
    with pytest.raises(MeasureError):
        crossing(TIME, w, 0.6, "up", 0)
    with pytest.raises(MeasureError):
        crossing(TIME[::-1], w, 0.6, "rise", 0)


# COMMAND LINE

def hold_file(path, hold_a, hold_b):
    """Window and reset gates of two pairs; each window closes at 20 ns and its reset opens
    hold_x later."""
    columns = {"time": TIME,
               "v(swa)": gate(TIME, [10e-9, 20e-9]), "v(sra)": gate(TIME, [20e-9 + hold_a, 20e-9 + hold_a + 2.5e-9]),
               "v(swb)": gate(TIME, [12e-9, 20e-9]), "v(srb)": gate(TIME, [20e-9 + hold_b, 20e-9 + hold_b + 2.5e-9])}
    return write_waves(path, columns)


@pytest.mark.parametrize("hold_a, hold_b", [(27.5e-9, 27.2e-9), (27.2e-9, 27.5e-9)])
def test_smallest_hold_in_both_orders(tmp_path, capsys, hold_a, hold_b):
    path = hold_file(tmp_path / "h.txt", hold_a, hold_b)
    assert main(["interval", str(path), "--from", "swa", "swb", "--from-edge", "fall", "--to", "sra", "srb",
                 "--to-edge", "rise", "--level", "0.6", "--after", "5n", "--smallest", "hold_ns"]) == 0
    assert figures(capsys)["hold_ns"] == pytest.approx(27.2, abs=1e-3)


def test_named_intervals_per_pair(tmp_path, capsys):
    path = hold_file(tmp_path / "h.txt", 27.5e-9, 26e-9)
    assert main(["interval", str(path), "--from", "swa", "swb", "--from-edge", "rise", "--to", "swa", "swb",
                 "--to-edge", "fall", "--level", "0.6", "--after", "5n", "--name", "ta_ns", "tb_ns"]) == 0
    found = figures(capsys)
    assert found["ta_ns"] == pytest.approx(10.0, abs=1e-3)
    assert found["tb_ns"] == pytest.approx(8.0, abs=1e-3)


def test_missing_column_or_edge_fails(tmp_path, capsys):
    path = hold_file(tmp_path / "h.txt", 27.5e-9, 27.5e-9)
    assert main(["interval", str(path), "--from", "swx", "--from-edge", "fall", "--to", "sra",
                 "--to-edge", "rise", "--level", "0.6", "--after", "5n", "--smallest", "h"]) == 1
    assert main(["interval", str(path), "--from", "swa", "--from-edge", "fall", "--to", "sra",
                 "--to-edge", "rise", "--level", "0.6", "--after", "90n", "--smallest", "h"]) == 1
    assert main(["interval", str(path), "--from", "swa", "swb", "--from-edge", "fall", "--to", "sra",
                 "--to-edge", "rise", "--level", "0.6", "--after", "5n", "--smallest", "h"]) == 1
    assert main(["interval", str(tmp_path / "none.txt"), "--from", "swa", "--from-edge", "fall", "--to", "sra",
                 "--to-edge", "rise", "--level", "0.6", "--after", "5n", "--smallest", "h"]) == 1


def test_garbled_file_fails(tmp_path):
    path = hold_file(tmp_path / "h.txt", 27.5e-9, 27.5e-9)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main(["interval", str(path), "--from", "swa", "--from-edge", "fall", "--to", "sra",
                 "--to-edge", "rise", "--level", "0.6", "--after", "5n", "--smallest", "h"]) == 1
