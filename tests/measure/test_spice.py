import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import two_pole_margin
from measure.cli import main
from measure.wrdata import read

DECK = Path(__file__).resolve().parents[1] / "cases" / "measure" / "formats.cir"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The files that ngspice itself writes for the known-answer deck."""
    folder = tmp_path_factory.mktemp("spice")
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def value(capsys, name):
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split(" = ")[1])


def test_formats_as_written(runs):
    tran, ac, noise = (read(runs / name) for name in ("tran.txt", "ac.txt", "noise.txt"))
    assert tran.names == ["time", "v(held)", "v(ref)", "v(ramp)", "i(vdd)", "v(vdd)"]
    assert ac.names == ["frequency", "v(loop)", "mag(v(loop))", "ph(v(loop))"]
    assert np.iscomplexobj(ac.column("loop", "v"))
    assert np.allclose(abs(ac.column("loop", "v")), ac.column("mag(v(loop))"), rtol=1e-6)
    assert noise.names == ["frequency", "onoise_spectrum"]


def test_held_value_of_an_rc_step(runs, capsys):
    # 0.3 V step at 10 ns through 1 ns, less 0.1 V: mean over [12.5, 37.5] ns
    start, stop, tau, edge = 12.5e-9, 37.5e-9, 1e-9, 10.005e-9
    expected = 0.3 - 0.3 * tau / (stop - start) * (np.exp(-(start - edge) / tau) - np.exp(-(stop - edge) / tau)) - 0.1
    assert main(["held", str(runs / "tran.txt"), "--p", "held", "--n", "ref", "--close", "10n", "--name", "h"]) == 0
    assert value(capsys, "h") == pytest.approx(1e3 * expected, abs=0.3)


def test_droop_of_a_spice_ramp(runs, capsys):
    assert main(["droop", str(runs / "tran.txt"), "--p", "ramp", "--n", "ref", "--close", "20n",
                 "--name", "d", "--settle-name", "s"]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["d"]) == pytest.approx(27.5, abs=1e-4)
    assert float(found["s"]) == pytest.approx(0, abs=1e-4)


def test_power_of_a_loaded_supply(runs, capsys):
    # 1 mA through 1.2 kOhm, and 1 mA more from 20.005 ns, at 1.2 V
    expected = 1.2 * (1e-3 + 1e-3 * (60e-9 - 20.005e-9) / 60e-9)
    assert main(["power", str(runs / "tran.txt"), "--current", "vdd", "--vdd", "vdd", "--from", "0", "--to", "60n",
                 "--name", "p"]) == 0
    assert value(capsys, "p") == pytest.approx(1e3 * expected, abs=1e-3)


def test_phase_margin_of_a_spice_loop(runs, capsys):
    margin, crossing = two_pole_margin(1000, 1e6, 100e6)
    assert main(["phase-margin", str(runs / "ac.txt"), "--gain", "loop", "--name", "pm", "--frequency-name", "f"]) == 0
    found = capsys.readouterr().out.splitlines()
    assert float(found[0].split(" = ")[1]) == pytest.approx(margin, abs=0.1)
    assert float(found[1].split(" = ")[1]) == pytest.approx(crossing / 1e6, rel=2e-3)
    assert main(["phase-margin", str(runs / "ac.txt"), "--magnitude", "mag(v(loop))", "--phase", "ph(v(loop))",
                 "--name", "pm"]) == 0
    assert value(capsys, "pm") == pytest.approx(margin, abs=0.1)


def test_noise_of_a_resistor_pair(runs, capsys):
    # 4kT times 500 Ohm, white, through a 10 ns window, then a gain of 1e9 (as 1/C of 1 fF)
    expected = 1e9 * np.sqrt(4 * BOLTZMANN * 300.15 * 500 * 10e-9 / 2)
    assert main(["noise", str(runs / "noise.txt"), "--density", "onoise_spectrum", "--window", "10n", "--gain", "1e9",
                 "--name", "n"]) == 0
    assert value(capsys, "n") == pytest.approx(1e3 * expected, rel=2e-3)


def test_noise_of_two_joined_sweeps(runs, capsys):
    # dec 20 up to 100 MHz and lin in 20 MHz steps above, each of which alone misses too much
    expected = 1e9 * np.sqrt(4 * BOLTZMANN * 300.15 * 500 * 10e-9 / 2)
    low, high = str(runs / "noise_low.txt"), str(runs / "noise_high.txt")
    common = ["--density", "onoise_spectrum", "--window", "10n", "--gain", "1e9", "--name", "n"]
    assert main(["noise", low, high, *common]) == 0
    assert value(capsys, "n") == pytest.approx(1e3 * expected, rel=2e-3)
    assert main(["noise", low, *common]) == 1
    assert main(["noise", high, *common]) == 1
