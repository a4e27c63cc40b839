import numpy as np
import pytest

from conftest import write_waves
from measure import MeasureError
from measure.noise import BOLTZMANN, band_rms, held_estimate, held_noise, main, sampled_ktc

WINDOW = 30e-9
S0 = 1e-16   # V^2/Hz


def white(count=20001, top=1000 / WINDOW):
    frequency = np.linspace(0, top, count)
    return frequency, np.full(count, S0)


def test_white_noise_through_the_window():
    frequency, psd = white()
    assert held_noise(frequency, psd, WINDOW, 2.0) == pytest.approx(2.0 * np.sqrt(S0 * WINDOW / 2), rel=1e-3)


def test_noise_scales_with_root_of_window():
    frequency, psd = white(top=2000 / WINDOW, count=40001)
    short = held_noise(frequency, psd, WINDOW / 4, 1.0)
    long = held_noise(frequency, psd, WINDOW, 1.0)
    assert long / short == pytest.approx(2, rel=2e-3)


def test_band_limited_noise():
    # S0 up to 1/T and nothing above, against a fine sum of the kernel over that band
    frequency = np.linspace(0, 1 / WINDOW, 4001)
    psd = np.full(frequency.size, S0)
    psd[-1] = 0
    frequency = np.append(frequency, 1000 / WINDOW)
    psd = np.append(psd, 0)
    fine = np.linspace(0, 1 / WINDOW, 400001)
    kernel = (WINDOW * np.sinc(fine * WINDOW)) ** 2
    expected = np.sqrt(S0 * np.sum(kernel[1:] + kernel[:-1]) / 2 * (fine[1] - fine[0]))
    assert held_noise(frequency, psd, WINDOW, 1.0) == pytest.approx(expected, rel=1e-3)


def test_coarse_grid_fails():
    frequency = np.logspace(3, 12, 181)   # 20 points a decade
    with pytest.raises(MeasureError, match="steps over"):
        held_noise(frequency, np.full(frequency.size, S0), WINDOW, 1.0)


def test_grid_that_stops_early_fails():
    # Above 5/T a white spectrum still holds about 2% of the integral
    frequency, psd = white(count=101, top=5 / WINDOW)
    with pytest.raises(MeasureError, match="above the last"):
        held_noise(frequency, psd, WINDOW, 1.0)


def test_grid_that_starts_late_fails():
    frequency = np.linspace(0.1 / WINDOW, 1000 / WINDOW, 20001)
    with pytest.raises(MeasureError, match="below the first"):
        held_noise(frequency, np.full(frequency.size, S0), WINDOW, 1.0)


def test_negative_or_zero_spectrum_fails():
    frequency, psd = white()
    with pytest.raises(MeasureError, match="non-negative"):
        held_noise(frequency, -psd, WINDOW, 1.0)
    with pytest.raises(MeasureError, match="zero"):
        held_noise(frequency, 0 * psd, WINDOW, 1.0)


def test_lower_limit_takes_the_band_above_it():
    # white noise from f1 up: the whole integral less the part below f1, which is S0 T^2 f1 for f1 T << 1
    low = 1e-3 / WINDOW
    frequency = np.linspace(low, 1000 / WINDOW, 20001)
    psd = np.full(frequency.size, S0)
    expected = np.sqrt(S0 * WINDOW / 2 - S0 * WINDOW ** 2 * low)
    assert held_noise(frequency, psd, WINDOW, 1.0, low=low) == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_with_a_lower_limit():
    # S0 f1/f from f1: the part below 1/T grows as ln(1/(f1 T)), so the limit is what bounds it
    low = 1e3
    frequency = np.concatenate([np.logspace(3, 6, 601)[:-1], np.linspace(1e6, 1000 / WINDOW, 20001)])
    psd = S0 * low / frequency
    bounded = held_noise(frequency, psd, WINDOW, 1.0, low=low)
    with pytest.raises(MeasureError, match="below the first"):
        held_noise(frequency, psd, WINDOW, 1.0)
    assert bounded ** 2 == pytest.approx(S0 * low * WINDOW ** 2 * np.log(1e6 / low), rel=0.05)


def test_grid_off_the_lower_limit_fails():
    frequency, psd = white()
    with pytest.raises(MeasureError, match="lower limit"):
        held_noise(frequency[1:], psd[1:], WINDOW, 1.0, low=frequency[0] + 1)


# BAND RMS, KT/C AND THE ESTIMATE

def test_sampled_ktc_of_a_one_picofarad_pair():
    assert sampled_ktc(1e-12, 300) == pytest.approx(91.0e-6, rel=1e-3)


def test_sampled_ktc_needs_positive_values():
    with pytest.raises(MeasureError, match="positive"):
        sampled_ktc(-1e-12, 300)


def test_band_rms_of_a_single_pole():
    corner = 1e8
    frequency = np.logspace(3, 12, 721)
    psd = S0 / (1 + (frequency / corner) ** 2)
    assert band_rms(frequency, psd) == pytest.approx(np.sqrt(S0 * corner * np.pi / 2), rel=2e-3)


def test_band_rms_between_limits():
    frequency = np.logspace(3, 7, 801)
    assert band_rms(frequency, np.full(frequency.size, S0), low=1e3, high=1e7) == pytest.approx(
        np.sqrt(S0 * (1e7 - 1e3)), rel=1e-3)


def test_band_rms_of_a_spectrum_that_has_not_rolled_off_fails():
    frequency = np.logspace(3, 7, 801)
    with pytest.raises(MeasureError, match="above the last"):
        band_rms(frequency, np.full(frequency.size, S0), low=1e3)


def test_band_rms_grid_off_its_limit_fails():
    frequency = np.logspace(3, 7, 801)
    with pytest.raises(MeasureError, match="ends at"):
        band_rms(frequency, np.full(frequency.size, S0), low=1e3, high=1e8)


def test_estimate_adds_its_parts_in_root_sum_of_squares():
    kelvin = 300.0
    capacitance = 2 * BOLTZMANN * kelvin / 0.3e-3 ** 2   # kT/C of 0.3 mV
    parts = held_estimate(1e-15, 4e11, 1.0, capacitance, kelvin, 1.2e-3)
    assert parts["gm"] == pytest.approx(0.4e-3)
    assert parts["ktc"] == pytest.approx(0.3e-3)
    assert parts["total"] == pytest.approx(1.3e-3)


def test_estimate_with_a_negative_gain_fails():
    with pytest.raises(MeasureError, match="wrong way round"):
        held_estimate(1e-15, -4e11, 1.0, 1e-12, 300, 1e-4)
    with pytest.raises(MeasureError, match="wrong way round"):
        held_estimate(1e-15, 4e11, -0.9, 1e-12, 300, 1e-4)


def estimate_files(tmp_path):
    frequency = np.linspace(1e3, 1000 / WINDOW, 20001)
    psd = np.full(frequency.size, S0)
    current = write_waves(tmp_path / "current.txt", {"frequency": frequency, "onoise_spectrum": np.sqrt(psd)})
    buffer_frequency = np.logspace(3, 10, 141)
    buffer = write_waves(tmp_path / "buffer.txt", {"frequency": buffer_frequency,
                                                   "onoise_spectrum": np.full(buffer_frequency.size, 1e-9)})
    return current, buffer


def estimate_arguments(current, buffer):
    return [str(current), "--density", "onoise_spectrum", "--window", "30n", "--low", "1k", "--gain", "7e11",
            "--hold-gain", "0.9", "--capacitance", "1p", "--kelvin", "300", "--buffer", str(buffer),
            "--buffer-high", "10g", "--name", "held_noise_mv"]


def test_estimate_command_prints_the_total(tmp_path, capsys):
    current, buffer = estimate_files(tmp_path)
    assert main(estimate_arguments(current, buffer)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    gm = 7e11 * np.sqrt(S0 * WINDOW / 2)
    ktc = 0.9 * np.sqrt(2 * BOLTZMANN * 300 / 1e-12)
    buffer_rms = 1e-9 * np.sqrt(1e10 - 1e3)
    assert float(printed["held_noise_mv"]) == pytest.approx(1e3 * np.sqrt(gm ** 2 + ktc ** 2 + buffer_rms ** 2), rel=1e-3)


def test_estimate_command_without_its_buffer_file_fails(tmp_path, capsys):
    current, buffer = estimate_files(tmp_path)
    buffer.unlink()
    assert main(estimate_arguments(current, buffer)) == 1
    assert "no such file" in capsys.readouterr().err


def test_estimate_command_with_a_garbled_sweep_fails(tmp_path, capsys):
    current, buffer = estimate_files(tmp_path)
    current.write_text(current.read_text().replace("onoise_spectrum", "inoise_spectrum"))
    assert main(estimate_arguments(current, buffer)) == 1
    assert "no column" in capsys.readouterr().err
