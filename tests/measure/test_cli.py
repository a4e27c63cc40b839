import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import two_pole_margin, write_waves
from measure.cli import main, number
from measure.hold import droop

ROOT = Path(__file__).resolve().parents[2]
SPACING = 40e-9
AMPLITUDE = [0, 25, 50, 100, 177, 250]


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def held_file(path, outputs):
    """Differential outputs {prefix: [held value in V of each slot]}, each slot a window that
    closes at (k + 1) * SPACING and holds its value for 30 ns, around a 0.7 V common mode."""
    count = max(len(values) for values in outputs.values())
    edges = np.arange(count + 2) * SPACING
    time = np.sort(np.concatenate((edges, edges[1:-1] + 30e-9, edges[1:-1] + 30e-9 + 1e-12, edges[1:-1] + 1e-12)))
    columns = {"time": time}
    for prefix, values in outputs.items():
        level = np.zeros_like(time)
        for k, value in enumerate(values):
            inside = (time > edges[k + 1]) & (time <= edges[k + 1] + 30e-9)
            level[inside] = value
        columns[f"v({prefix}p)"] = 0.7 + level / 2
        columns[f"v({prefix}n)"] = 0.7 - level / 2
    return write_waves(path, columns)


def closes(count):
    return [f"{(k + 1) * SPACING:.6e}" for k in range(count)]


def law(amplitude, high=None):
    held = [0.012 + 300e-3 * (a / 250) ** 2 for a in amplitude]
    if high is not None:
        held[high] = 0.012 + 1.1 * (held[high] - 0.012)
    return held


# HELD VALUES

def test_held_values_of_both_outputs(tmp_path, capsys):
    path = held_file(tmp_path / "w.txt", {"outa": [0.02, 0.3], "outb": [0.01, -0.05]})
    assert main(["held", str(path), "--p", "outap", "outbp", "--n", "outan", "outbn",
                 "--close", *closes(2), "--close", *closes(2)[::-1], "--name", "a0", "a1", "b1", "b0"]) == 0
    assert figures(capsys) == {"a0": [20.0], "a1": [300.0], "b0": [10.0], "b1": [-50.0]}


def test_held_less_zero_reading_with_suffixes(tmp_path, capsys):
    path = held_file(tmp_path / "w.txt", {"outa": [0.02, 0.3]})
    assert main(["held", str(path), "--p", "outap", "--n", "outan", "--close", "80n", "--zero", "40n",
                 "--name", "full_scale_mv"]) == 0
    assert figures(capsys) == {"full_scale_mv": [280.0]}


def test_held_over_a_reference(tmp_path, capsys):
    path = held_file(tmp_path / "w.txt", {"outa": [0.02, 0.3, 0.02, 0.16], "outb": [0.01, 0.15, 0.0, 0.0]})
    assert main(["held", str(path), "--p", "outap", "outbp", "--n", "outan", "outbn", "--close", "80n",
                 "--zero", "40n", "--per-close", "160n", "--per-zero", "120n", "--name", "gain"]) == 0
    assert figures(capsys) == {"gain": [2.0, 1.0]}


def test_held_reference_comes_from_the_first_output(tmp_path, capsys):
    path = held_file(tmp_path / "w.txt", {"outb": [0.01, 0.15, 0.0, 0.07], "outa": [0.02, 0.3, 0.02, 0.16]})
    assert main(["held", str(path), "--p", "outbp", "outap", "--n", "outbn", "outan", "--close", "80n",
                 "--zero", "40n", "--per-close", "160n", "--per-zero", "120n", "--name", "gain"]) == 0
    assert figures(capsys) == {"gain": [2.0, 4.0]}


@pytest.mark.parametrize("reference", [["--per-close", "80n", "--per-zero", "80n"],
                                       ["--per-close", "40n", "--per-zero", "80n"],
                                       ["--per-close", "80n"], ["--per-zero", "40n"]])
def test_held_reference_must_be_a_positive_reading(tmp_path, reference):
    path = held_file(tmp_path / "w.txt", {"outa": [0.02, 0.3]})
    assert main(["held", str(path), "--p", "outap", "--n", "outan", "--close", "80n",
                 *reference, "--name", "gain"]) == 1


@pytest.mark.parametrize("reference", ["abc", "2x"])
def test_held_reference_time_must_be_a_number(tmp_path, reference):
    path = held_file(tmp_path / "w.txt", {"outa": [0.02, 0.3]})
    with pytest.raises(SystemExit):
        main(["held", str(path), "--p", "outap", "--n", "outan", "--close", "80n",
              "--per-close", reference, "--per-zero", "40n", "--name", "gain"])


def test_held_bare(tmp_path, capsys):
    path = held_file(tmp_path / "w.txt", {"outa": [0.02, 0.3]})
    assert main(["held", str(path), "--p", "outap", "--n", "outan", "--close", *closes(2), "--bare"]) == 0
    assert capsys.readouterr().out.split() == ["20.000000", "300.000000"]


def test_held_name_count_must_match(tmp_path):
    path = held_file(tmp_path / "w.txt", {"outa": [0.02, 0.3, 0.1]})
    assert main(["held", str(path), "--p", "outap", "--n", "outan", "--close", *closes(3), "--name", "x", "y"]) == 1


# SQUARE LAW AND INL

@pytest.mark.parametrize("worse", ["outa", "outb"])
def test_square_law_takes_worst_output(tmp_path, capsys, worse):
    held = {"outa": law(AMPLITUDE), "outb": law(AMPLITUDE)}
    held[worse] = law(AMPLITUDE, high=3)
    path = held_file(tmp_path / "w.txt", held)
    assert main(["square-law", str(path), "--p", "outap", "outbp", "--n", "outan", "outbn",
                 "--close", *closes(6), "--amplitude", *map(str, AMPLITUDE), "--name", "square_law_error_pct"]) == 0
    assert figures(capsys)["square_law_error_pct"] == [pytest.approx(100 * (1.1 ** 0.8 - 1), abs=1e-4)]


def test_square_law_from_a_table(tmp_path, capsys):
    table = tmp_path / "law.txt"
    table.write_text("amplitude held\n" + "".join(f"{a} {1e3 * v}\n" for a, v in zip(AMPLITUDE, law(AMPLITUDE, high=1))))
    assert main(["square-law", "--table", str(table), "--name", "e"]) == 0
    assert figures(capsys)["e"] == [pytest.approx(100 * (1.1 ** 0.8 - 1), abs=1e-4)]


def test_square_law_without_zero_point_fails(tmp_path):
    path = held_file(tmp_path / "w.txt", {"outa": law(AMPLITUDE[1:])})
    assert main(["square-law", str(path), "--p", "outap", "--n", "outan", "--close", *closes(5),
                 "--amplitude", *map(str, AMPLITUDE[1:]), "--name", "e"]) == 1


def test_inl_from_a_table(tmp_path, capsys):
    # Two windows, held = 1e-3 * input^2 * window in mV plus a zero reading, one point 0.5 mV low
    rows = ["input window held"]
    for window in (7.5, 30):
        for level in (0, 50, 100, 177):
            held = 20 + 1e-4 * level ** 2 * window - 0.5 * (level == 100 and window == 30)
            rows.append(f"{level} {window} {held}")
    table = tmp_path / "inl.txt"
    table.write_text("\n".join(rows) + "\n")
    assert main(["inl", "--table", str(table), "--name", "inl_mv"]) == 0
    x = np.array([0, 2500, 10000, 31329, 0, 2500, 10000, 31329]) * np.array([7.5] * 4 + [30] * 4)
    y = 1e-4 * x
    y[6] -= 0.5
    slope, offset = np.polyfit(x, y, 1)
    assert figures(capsys)["inl_mv"] == [pytest.approx(np.max(np.abs(y - slope * x - offset)), abs=1e-4)]


def test_inl_from_a_waveform(tmp_path, capsys):
    levels = [0, 100, 177, 0, 100, 177]
    windows = [7.5, 7.5, 7.5, 30, 30, 30]
    held = [0.02 + 1e-7 * level ** 2 * window for level, window in zip(levels, windows)]
    held[4] += 0.001
    path = held_file(tmp_path / "w.txt", {"outa": held})
    assert main(["inl", str(path), "--p", "outap", "--n", "outan", "--close", *closes(6),
                 "--input", *map(str, levels), "--window", *map(str, windows), "--name", "inl_mv"]) == 0
    x = np.array(levels) ** 2 * np.array(windows)
    y = 1e3 * (np.array(held) - np.array([held[0]] * 3 + [held[3]] * 3))
    slope, offset = np.polyfit(x, y, 1)
    assert figures(capsys)["inl_mv"] == [pytest.approx(np.max(np.abs(y - slope * x - offset)), abs=1e-4)]


# FLATNESS AND DROOP

@pytest.mark.parametrize("order", [(0.212, 0.112), (0.112, 0.212)])
def test_flatness_both_orders(tmp_path, capsys, order):
    path = held_file(tmp_path / "w.txt", {"outa": [0.012, *order], "outb": [0.012, 0.112, 0.112]})
    assert main(["flatness", str(path), "--p", "outap", "outbp", "--n", "outan", "outbn",
                 "--close", *closes(3)[1:], "--zero", closes(1)[0], "--name", "flatness_db"]) == 0
    assert figures(capsys)["flatness_db"] == [pytest.approx(6.0206, abs=1e-4)]


@pytest.mark.parametrize("slopes", [(1e6, -2e6), (-2e6, 1e6)])
def test_droop_takes_worst_output(tmp_path, capsys, slopes):
    time = np.linspace(0, 200e-9, 2001)
    columns = {"time": time}
    for prefix, slope in zip(("outa", "outb"), slopes):
        columns[f"v({prefix}p)"] = 0.85 + slope * time / 2
        columns[f"v({prefix}n)"] = 0.55 - slope * time / 2
    path = write_waves(tmp_path / "w.txt", columns)
    assert main(["droop", str(path), "--p", "outap", "outbp", "--n", "outan", "outbn", "--close", "100n",
                 "--name", "droop_mv", "--settle-name", "settle_mv"]) == 0
    found = figures(capsys)
    assert found["droop_mv"] == [pytest.approx(55.0, abs=1e-3)]
    assert found["settle_mv"] == [pytest.approx(0, abs=1e-3)]


@pytest.mark.parametrize("order", [("outa", "outb"), ("outb", "outa")])
def test_settling_error_takes_worst_output(tmp_path, capsys, order):
    time = np.linspace(0, 200e-9, 4001)
    settling = 0.3 - 2e-3 * np.exp(-np.clip(time - 102.5e-9, 0, None) / 1e-9)
    path = write_waves(tmp_path / "w.txt", {"time": time, "v(outap)": settling, "v(outbp)": np.full_like(time, 0.3),
                                            "v(outan)": np.zeros_like(time), "v(outbn)": np.zeros_like(time)})
    expected = 1e3 * droop(time, settling, np.zeros_like(time), 100e-9)[1]
    assert main(["droop", str(path), "--p", *(name + "p" for name in order), "--n", *(name + "n" for name in order),
                 "--close", "100n", "--name", "droop_mv", "--settle-name", "settle_mv"]) == 0
    assert figures(capsys)["settle_mv"] == [pytest.approx(expected, abs=1e-4)]
    assert expected < -1.5


# PHASE MARGIN, POWER AND NOISE

def loop_file(path, gain, pole2, polar=False):
    frequency = np.logspace(3, 10, 351)
    s = 2j * np.pi * frequency
    loop = gain / ((s / (2 * np.pi * 1e6) + 1) * (s / (2 * np.pi * pole2) + 1))
    if polar:
        return write_waves(path, {"frequency": frequency, "mag(v(loop))": abs(loop), "ph(v(loop))": np.angle(loop)})
    return write_waves(path, {"frequency": frequency, "v(loop)": loop})


@pytest.mark.parametrize("order", [0, 1])
def test_phase_margin_takes_smallest(tmp_path, capsys, order):
    files = [loop_file(tmp_path / "wide.txt", 1000, 100e6), loop_file(tmp_path / "narrow.txt", 1000, 10e6)]
    if order:
        files.reverse()
    assert main(["phase-margin", *map(str, files), "--gain", "v(loop)", "--name", "phase_margin_deg",
                 "--frequency-name", "unity_mhz"]) == 0
    found = figures(capsys)
    margin, crossing = two_pole_margin(1000, 1e6, 10e6)
    assert found["phase_margin_deg"] == [pytest.approx(margin, abs=0.05)]
    assert found["unity_mhz"] == [pytest.approx(crossing / 1e6, rel=2e-3)]


def test_phase_margin_from_magnitude_and_phase(tmp_path, capsys):
    complex_file = loop_file(tmp_path / "c.txt", 1000, 100e6)
    polar_file = loop_file(tmp_path / "p.txt", 1000, 100e6, polar=True)
    assert main(["phase-margin", str(complex_file), "--gain", "loop", "--name", "a"]) == 0
    assert main(["phase-margin", str(polar_file), "--magnitude", "mag(v(loop))", "--phase", "ph(v(loop))",
                 "--name", "b"]) == 0
    found = figures(capsys)
    assert found["a"][0] == pytest.approx(found["b"][0], abs=1e-3)


def test_power_sums_files(tmp_path, capsys):
    time = np.linspace(0, 100e-9, 101)
    first = write_waves(tmp_path / "a.txt", {"time": time, "i(vdd)": np.full(101, -2e-3), "v(vdd)": np.full(101, 1.2)})
    second = write_waves(tmp_path / "b.txt", {"time": time, "i(vdd)": np.full(101, -0.5e-3)})
    assert main(["power", str(first), str(second), "--current", "vdd", "--vdd", "vdd", "1.2",
                 "--from", "10n", "0", "--to", "90n", "60n", "--name", "power_mw"]) == 0
    assert figures(capsys)["power_mw"] == [pytest.approx(3.0, abs=1e-4)]


def test_noise_from_density_and_psd(tmp_path, capsys):
    frequency = np.linspace(0, 1000 / 30e-9, 20001)
    density = np.full(frequency.size, 1e-8)
    path = write_waves(tmp_path / "n.txt", {"frequency": frequency, "onoise_spectrum": density, "psd": density ** 2})
    assert main(["noise", str(path), "--density", "onoise_spectrum", "--window", "30n", "--gain", "2", "--name", "a"]) == 0
    assert main(["noise", str(path), "--psd", "psd", "--window", "30n", "--gain", "2", "--name", "b"]) == 0
    expected = 1e3 * 2 * np.sqrt(1e-16 * 30e-9 / 2)
    found = figures(capsys)
    assert found["a"] == [pytest.approx(expected, abs=1e-4)]
    assert found["b"] == [pytest.approx(expected, abs=1e-4)]


# ARGUMENTS AND FAILURES

@pytest.mark.parametrize("text, expected", [("60n", 60e-9), ("102.5e-9", 102.5e-9), ("2.5P", 2.5e-12),
                                            ("3meg", 3e6), ("1.2", 1.2), ("-1m", -1e-3)])
def test_numbers_with_spice_suffixes(text, expected):
    assert number(text) == expected


def test_hold_may_end_at_the_last_point(tmp_path, capsys):
    # 102.5 ns + 27.5 ns is not exactly 130e-9 in floating point
    time = np.linspace(0, 130e-9, 131)
    path = write_waves(tmp_path / "w.txt", {"time": time, "v(a)": np.full(131, 0.8), "v(b)": np.full(131, 0.6)})
    assert main(["held", str(path), "--p", "a", "--n", "b", "--close", "102.5n", "--name", "h"]) == 0
    assert figures(capsys) == {"h": [pytest.approx(200, abs=1e-6)]}
    assert main(["held", str(path), "--p", "a", "--n", "b", "--close", "102.6n", "--name", "h"]) == 1


def test_missing_file_fails(tmp_path, capsys):
    assert main(["held", str(tmp_path / "absent.txt"), "--p", "a", "--n", "b", "--close", "1n", "--name", "x"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "bad.txt"
    path.write_text(" time v(outap) v(outan)\n 0 0.7 0.7\n 1e-7 0.7\n")
    assert main(["held", str(path), "--p", "outap", "--n", "outan", "--close", "1n", "--name", "x"]) == 1
    assert main(["droop", str(path), "--p", "outap", "--n", "outan", "--close", "1n", "--name", "x"]) == 1
    assert main(["power", str(path), "--current", "vdd", "--vdd", "1.2", "--from", "0", "--to", "1n", "--name", "x"]) == 1
    assert capsys.readouterr().out == ""


def test_bad_arguments_exit_non_zero():
    with pytest.raises(SystemExit) as exit:
        main(["held", "f.txt", "--p", "a", "--n", "b", "--close", "ten", "--name", "x"])
    assert exit.value.code != 0
    with pytest.raises(SystemExit) as exit:
        main(["held", "f.txt", "--p", "a", "--n", "b", "--close", "1n", "--name", "not-a-name"])
    assert exit.value.code != 0


def test_module_entry_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure", "held", str(tmp_path / "absent.txt"), "--p", "a",
                           "--n", "b", "--close", "1n", "--name", "x"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("error:")


def test_file_of_the_wrong_analysis_fails(tmp_path, capsys):
    transient = held_file(tmp_path / "w.txt", {"outa": [0.02, 0.3]})
    loop = loop_file(tmp_path / "ac.txt", 1000, 100e6)
    assert main(["phase-margin", str(transient), "--gain", "outap", "--name", "pm"]) == 1
    assert main(["noise", str(transient), "--density", "outap", "--window", "30n", "--gain", "1", "--name", "n"]) == 1
    assert main(["held", str(loop), "--p", "loop", "--n", "loop", "--close", "1n", "--name", "h"]) == 1
    assert capsys.readouterr().out == ""


def test_complex_column_where_real_is_needed_fails(tmp_path, capsys):
    loop = loop_file(tmp_path / "ac.txt", 1000, 100e6)
    assert main(["phase-margin", str(loop), "--magnitude", "v(loop)", "--phase", "v(loop)", "--name", "pm"]) == 1
    assert "v(loop) is complex" in capsys.readouterr().err
