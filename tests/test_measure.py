import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    """A file as ngspice's wrdata writes it, with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def first_order(time, start, tau, low, high):
    return np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))


# READING

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.BenchError, match="missing"):
        measure.read_table(tmp_path / "startup.txt")


def test_garbled_file_fails():
    with pytest.raises(measure.BenchError, match="not numbers"):
        measure.read_table(CASES / "garbled_startup.txt")


def test_short_row_fails(tmp_path):
    (tmp_path / "t.txt").write_text("time v(vref)\n0 1.2\n1e-6\n")
    with pytest.raises(measure.BenchError):
        measure.read_table(tmp_path / "t.txt")


def test_complex_columns_join(tmp_path):
    (tmp_path / "ac.txt").write_text("frequency v(vref) v(vref)\n10 0.5 -0.25\n")
    table = measure.read_table(tmp_path / "ac.txt")
    assert table["v(vref)"][0] == pytest.approx(0.5 - 0.25j)


# TIME-DOMAIN MEASURES

def test_average_of_a_ramp_on_uneven_steps():
    time = np.array([0, 1, 1.5, 4, 10.0])
    assert measure.average(time, 2 * time, 2, 6) == pytest.approx(8.0)


def test_average_outside_the_run_fails():
    with pytest.raises(measure.BenchError):
        measure.average(np.array([0, 1.0]), np.array([0, 1.0]), 0.5, 2)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_time_of_a_first_order_step(rising):
    time = np.linspace(0, 50e-6, 20001)
    low, high = (0.0, 1.2) if rising else (1.3, 1.2)
    value = first_order(time, 10e-6, 2e-6, low, high)
    # Settling to 0.5% of a step from 0 takes tau ln(200); from 1.3 V to 1.2 V it takes tau ln(0.1 / 0.006).
    expected = 2e-6 * (math.log(200) if rising else math.log(0.1 / 0.006))
    assert measure.settling_time(time, value, 10e-6, 1.2) == pytest.approx(expected, rel=0.01)


def test_settling_before_the_start_is_zero():
    time = np.linspace(0, 50e-6, 2001)
    value = first_order(time, 0, 1e-6, 0, 1.2)
    assert measure.settling_time(time, value, 30e-6, 1.2) == 0.0


def test_settling_that_never_ends_is_not_working():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.NotWorking):
        measure.settling_time(time, 1.2 + 0.1 * np.sin(time * 1e7), 0, 1.2)


@pytest.mark.parametrize("vref", [0.0, 0.45, 1.17, 1.3])
def test_a_reference_off_the_working_state_is_refused(vref):
    with pytest.raises(measure.NotWorking):
        measure.check_working(vref)


# SWEEP AND SPECTRAL MEASURES

@pytest.mark.parametrize("order", [1, -1])
def test_box_tc_of_a_line(order):
    temperature = np.arange(-20, 101, 5.0)[::order]
    vref = 1.2 * (1 + 10e-6 * (temperature - 27))
    assert measure.box_tc_ppm(temperature, vref) == pytest.approx(10, rel=0.01)


def test_box_tc_of_a_bow_uses_the_spread_not_the_ends():
    temperature = np.arange(-20, 101, 5.0)
    vref = 1.2 - 1e-6 * (temperature - 40) ** 2
    assert measure.box_tc_ppm(temperature, vref) == pytest.approx(3600e-6 / (np.mean(vref) * 120) * 1e6, rel=1e-6)


def test_magnitude_at_a_frequency_between_points():
    frequency = np.array([10, 100, 10e3])
    response = 1 / frequency  # falls 20 dB a decade, so 1 kHz lies halfway in log between the last two points
    assert measure.at_frequency(frequency, response, 1e3) == pytest.approx(1e-3, rel=1e-6)


def two_pole_loop(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 901)
    loop_gain = two_pole_loop(frequency, 1000, 100, 1e6)
    margin, crossover = measure.phase_margin(frequency, loop_gain)
    # |T| = 1 where (1 + x / 100^2)(1 + x / 1e6^2) = 1000^2 with x = f^2, a quadratic in x.
    quadratic, linear, constant = 1 / (100 * 1e6) ** 2, 1 / 100**2 + 1 / 1e6**2, 1 - 1000**2
    exact_crossover = math.sqrt((-linear + math.sqrt(linear**2 - 4 * quadratic * constant)) / (2 * quadratic))
    exact = 180 - math.degrees(math.atan(exact_crossover / 100) + math.atan(exact_crossover / 1e6))
    assert crossover == pytest.approx(exact_crossover, rel=0.005)
    assert margin == pytest.approx(exact, abs=0.2)


def test_gain_margin_of_three_equal_poles():
    # With three poles at p the phase reaches -180 degrees at sqrt(3) p, where |T| = A / 8.
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency / (2 * np.pi * 1e5)
    margin, where = measure.gain_margin(frequency, 4 / (1 + s) ** 3)
    assert margin == pytest.approx(20 * math.log10(2), abs=0.05)
    assert where == pytest.approx(math.sqrt(3) * 1e5, rel=0.01)


def test_a_two_pole_loop_has_no_gain_margin():
    frequency = np.logspace(0, 9, 901)
    assert measure.gain_margin(frequency, two_pole_loop(frequency, 1000, 100, 1e6)) is None


def test_a_positive_loop_is_refused():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(measure.NotWorking, match="positive"):
        measure.phase_margin(frequency, -two_pole_loop(frequency, 1000, 100, 1e6))


def test_tian_probe_on_a_loop_of_known_gain(tmp_path):
    shutil.copy(CASES / "tian_probe.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_probe.sp"], cwd=tmp_path, check=True, capture_output=True)
    runs = [measure.read_table(tmp_path / name) for name in ("loop_v.txt", "loop_i.txt")]
    frequency = runs[0]["frequency"].real
    gain = measure.tian_loop_gain(*((run["v(load)"], run["i(vprobe)"]) for run in runs))
    # The deck's loop: -1000 / (1 + s 1 ms) from the load to a 100 ohm source, loaded by 1 kohm || 1 nF.
    s = 2j * np.pi * frequency
    load = 1 / (1e-3 + s * 1e-9)
    exact = 1000 / (1 + s * 1e-3) * load / (100 + load)
    assert np.max(np.abs(gain - exact) / np.abs(exact)) < 1e-3


# BENCHES

def synthetic_startup(final):
    """A 1 us supply ramp to 1.8 V, then VREF rising from 0 V to final with a 2 us time constant."""
    time = np.linspace(0, 101e-6, 20201)
    return {"time": time, "v(vsup)": np.minimum(time / 1e-6, 1) * 1.8, "v(vref)": first_order(time, 1e-6, 2e-6, 0.0, final)}


def printed_startup(folder, monkeypatch, capsys, final):
    write_table(folder / "startup.txt", synthetic_startup(final))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["measure.py", "startup"]) == 0
    return capsys.readouterr().out


def test_startup_of_a_working_reference(tmp_path, monkeypatch, capsys):
    printed = printed_startup(tmp_path, monkeypatch, capsys, 1.234)
    assert float(printed.split("vref_mv = ")[1].split()[0]) == pytest.approx(1234, abs=0.01)
    assert float(printed.split("t_start_us = ")[1]) == pytest.approx(2 * math.log(200), rel=0.01)


def test_startup_to_the_wrong_state_prints_vref_and_no_time(tmp_path, monkeypatch, capsys):
    # The dead-bias state: the op-amp's own kick drives VBG up to about 1.79 V, where VREF settles cleanly.
    printed = printed_startup(tmp_path, monkeypatch, capsys, 1.79)
    assert float(printed.split("vref_mv = ")[1].split()[0]) == pytest.approx(1790, abs=0.01)
    assert "t_start_us =" not in printed


def test_wakeup_into_a_dead_reference_prints_no_figure(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 160e-6, 16001)
    drive = np.where((time > 60e-6) & (time < 100e-6), 1.8, 0.0)
    vref = np.where(time < 60e-6, 1.23, first_order(time, 60e-6, 1e-6, 1.23, 0.0))
    write_table(tmp_path / "wakeup.txt", {"time": time, "v(pd_drive)": drive, "v(vref)": vref})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wakeup"]) == 0
    assert "t_wake_us" not in capsys.readouterr().out


def test_wakeup_of_a_working_reference(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 160e-6, 16001)
    drive = np.where((time > 60e-6) & (time < 100e-6), 1.8, 0.0)
    vref = np.where(time < 100e-6, first_order(time, 60e-6, 1e-6, 1.23, 0.0), first_order(time, 100e-6, 2e-6, 0.0, 1.23))
    write_table(tmp_path / "wakeup.txt", {"time": time, "v(pd_drive)": drive, "v(vref)": vref})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wakeup"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("t_wake_us = ")[1]) == pytest.approx(2 * math.log(200), rel=0.01)


def test_a_missing_file_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "psrr"]) == 1


def synthetic_core(null):
    """The core bench's nested sweep: VBG in 2 mV steps at each temperature, the code-0 tap a temperature-dependent
    step below VBG, VBE1 - VY falling linearly through zero where the tap is null(T), and VY itself moving with VBG so
    that only the difference carries the crossing."""
    temperature = np.repeat(np.arange(-20, 101, 5.0), 151)
    vbg = np.tile(np.linspace(1.1, 1.4, 151), 25)
    tap = vbg - tap_drop(temperature)
    vy = 0.7 - 2e-3 * (temperature - 27) + 0.05 * (vbg - 1.2)
    vbe1 = vy + 0.08 * (null(temperature) - tap)
    return {"v-sweep": vbg + 0.03, "v(temperature)": temperature, "v(vbg)": vbg, "v(tap)": tap, "v(vbe1)": vbe1, "v(vy)": vy}


def tap_drop(temperature):
    return 0.028 + 1e-4 * (temperature - 27)


def test_core_tc_from_the_null_of_each_temperature(tmp_path):
    def null(temperature):
        return 1.2311 - 1.3e-7 * (temperature - 40) ** 2

    write_table(tmp_path / "core.txt", synthetic_core(null))
    figures = measure.core(tmp_path)
    temperatures = np.arange(-20, 101, 5.0)
    nulls = null(temperatures)
    assert figures["tc_ppm"] == pytest.approx((nulls.max() - nulls.min()) / (nulls.mean() * 120) * 1e6, rel=1e-6)
    assert figures["null_spread_mv"] == pytest.approx(1.3e-7 * 60**2 * 1e3, rel=1e-6)
    vbg_nulls = nulls + tap_drop(temperatures)
    assert figures["vbg_tc_ppm"] == pytest.approx((vbg_nulls.max() - vbg_nulls.min()) / (vbg_nulls.mean() * 120) * 1e6, rel=1e-6)


def test_core_prints_no_figure_when_a_temperature_has_no_null(tmp_path, monkeypatch, capsys):
    # At 100 C the null lies above the sweep, so that temperature has no crossing.
    write_table(tmp_path / "core.txt", synthetic_core(lambda temperature: 1.23 + 0.2 * (temperature > 95)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "core"]) == 0
    printed = capsys.readouterr().out
    assert "tc_ppm" not in printed
    assert "100 C" in printed


def synthetic_tc(vref, loop_error=0.0):
    """The tc bench's sweep with VY held off VBE1 by loop_error (V) at every temperature."""
    temperature = np.arange(-20, 101, 5.0)
    vbe1 = 0.714 - 2e-3 * (temperature - 27)
    return {"temp-sweep": temperature, "v(vref)": vref(temperature), "v(xdut.xbody.vbe1)": vbe1,
            "v(xdut.xbody.vy)": vbe1 + loop_error}


def printed_tc(folder, monkeypatch, capsys, data):
    write_table(folder / "tc.txt", data)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["measure.py", "tc"]) == 0
    return capsys.readouterr().out


def bowed_vref(temperature):
    return 1.2318 - 1.3e-7 * (temperature - 40) ** 2


@pytest.mark.parametrize("loop_error", [0.0, 40e-6, -2e-3])
def test_tc_of_a_working_reference(tmp_path, monkeypatch, capsys, loop_error):
    # A pair offset of a few sigma leaves VY that far off VBE1 and still counts as working.
    printed = printed_tc(tmp_path, monkeypatch, capsys, synthetic_tc(bowed_vref, loop_error))
    vref = bowed_vref(np.arange(-20, 101, 5.0))
    expected = (vref.max() - vref.min()) / (vref.mean() * 120) * 1e6
    assert float(printed.split("tc_ppm = ")[1].split()[0]) == pytest.approx(expected, rel=1e-5)


def test_tc_of_a_reference_stuck_high_prints_no_figure(tmp_path, monkeypatch, capsys):
    # The start-up fault's state: a clean, flat curve near 1.79 V whose box TC alone would pass.
    printed = printed_tc(tmp_path, monkeypatch, capsys, synthetic_tc(lambda temperature: 1.79 - 25e-6 * (temperature + 20), 48e-3))
    assert "tc_ppm" not in printed
    assert "1790.0 mV at -20 C" in printed


def test_tc_with_one_point_off_the_window_prints_no_figure(tmp_path, monkeypatch, capsys):
    printed = printed_tc(tmp_path, monkeypatch, capsys, synthetic_tc(lambda temperature: bowed_vref(temperature) - 0.1 * (temperature > 97)))
    assert "tc_ppm" not in printed
    assert "at 100 C" in printed


def test_tc_with_vy_far_off_vbe1_prints_no_figure(tmp_path, monkeypatch, capsys):
    printed = printed_tc(tmp_path, monkeypatch, capsys, synthetic_tc(bowed_vref, -40e-3))
    assert "tc_ppm" not in printed
    assert "40.00 mV off VBE1" in printed


def synthetic_testmode(errors):
    """The bench's code sequence with ATEST off the selected node by the given error (V) for codes 01, 10 and 11."""
    time = np.linspace(0, 600e-6, 6001)
    tm1 = np.where(((time >= 200e-6) & (time < 300e-6)) | ((time >= 400e-6) & (time < 500e-6)), 1.8, 0.0)
    tm0 = np.where((time >= 100e-6) & (time < 400e-6), 1.8, 0.0)
    code = (tm1 > 0.9) * 2 + (tm0 > 0.9)
    nodes = {1: 0.72, 2: 0.66, 3: 0.61}
    atest = np.array([nodes[value] + errors[value] if value else 0.0 for value in code])
    return {"time": time, "v(tm1_drive)": tm1, "v(tm0_drive)": tm0, "v(vref)": np.full_like(time, 1.23),
            "v(atest)": atest, "v(xdut.vbg)": np.full_like(time, 1.23), "v(xdut.xbody.vbe1)": np.full_like(time, 0.72),
            "v(xdut.xbody.vr3)": np.full_like(time, 0.66), "v(xdut.xbody.nbias)": np.full_like(time, 0.61)}


@pytest.mark.parametrize("errors, worst", [({1: 0.3e-3, 2: 0.9e-3, 3: -0.1e-3}, 0.9), ({1: -0.9e-3, 2: 0.3e-3, 3: 0.1e-3}, 0.9)])
def test_testmode_takes_the_worst_code_in_either_order(tmp_path, errors, worst):
    write_table(tmp_path / "testmode.txt", synthetic_testmode(errors))
    assert measure.testmode(tmp_path)["atest_error_mv"] == pytest.approx(worst, rel=1e-6)


def test_testmode_refuses_another_code_sequence(tmp_path):
    data = synthetic_testmode({1: 0, 2: 0, 3: 0})
    data["v(tm1_drive)"], data["v(tm0_drive)"] = data["v(tm0_drive)"], data["v(tm1_drive)"]
    write_table(tmp_path / "testmode.txt", data)
    with pytest.raises(measure.BenchError, match="codes"):
        measure.testmode(tmp_path)


# NOISE

BENCH_GRID = np.logspace(-1, 7, 161)


def test_band_power_of_a_white_density():
    power = np.full_like(BENCH_GRID, 4e-16)
    assert measure.band_power(BENCH_GRID, power, 0.3, 47e3) == pytest.approx(4e-16 * (47e3 - 0.3), rel=1e-9)


def test_band_power_of_a_flicker_density_is_its_log_ratio():
    power = 1e-12 / BENCH_GRID
    assert measure.band_power(BENCH_GRID, power, 0.1, 10) == pytest.approx(1e-12 * math.log(100), rel=1e-9)
    assert measure.band_power(BENCH_GRID, power, 13, 7e4) == pytest.approx(1e-12 * math.log(7e4 / 13), rel=1e-9)


def test_band_power_of_a_filtered_roll_off():
    # Falling 40 dB a decade, so the integral from f0 upward is p0 f0 / 3.
    power = 1e-14 * (BENCH_GRID / 1e6) ** -4
    assert measure.band_power(BENCH_GRID, power, 1e6, 1e7) == pytest.approx(1e-14 * 1e6 / 3 * (1 - 1e-3), rel=1e-9)


def test_band_power_outside_the_sweep_fails():
    with pytest.raises(measure.BenchError, match="outside"):
        measure.band_power(BENCH_GRID, np.ones_like(BENCH_GRID), 0.01, 10)


def test_band_power_of_a_zero_density_fails():
    power = np.ones_like(BENCH_GRID)
    power[40] = 0
    with pytest.raises(measure.BenchError, match="not positive|zero"):
        measure.band_power(BENCH_GRID, power, 0.1, 10)


def test_noise_of_white_and_flicker_with_a_1khz_corner(tmp_path, monkeypatch, capsys):
    white = (300e-9) ** 2
    density = np.sqrt(white * (1 + 1e3 / BENCH_GRID))
    write_table(tmp_path / "noise_op.txt", {"vsup": [1.8], "v(vref)": [1.2318]})
    write_table(tmp_path / "noise.txt", {"frequency": BENCH_GRID, "onoise_spectrum": density})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "noise"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    # The sum of the two is not straight in log-log, so the bench's grid leaves a small error.
    assert float(printed["noise_1khz_nv"]) == pytest.approx(300 * math.sqrt(2), rel=1e-6)
    low_band = white * (9.9 + 1e3 * math.log(100))
    wide_band = white * (1e5 - 10 + 1e3 * math.log(1e4))
    assert float(printed["noise_0p1_10hz_uv"]) == pytest.approx(math.sqrt(low_band) * 1e6, rel=1e-4)
    assert float(printed["noise_10hz_100khz_uv"]) == pytest.approx(math.sqrt(wide_band) * 1e6, rel=1e-4)


def test_noise_of_a_dead_reference_prints_no_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "noise_dead"))
    assert measure.main(["measure.py", "noise"]) == 0
    printed = capsys.readouterr().out
    assert "no figure" in printed
    assert " = " not in printed


def test_noise_without_its_spectrum_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "noise_missing"))
    assert measure.main(["measure.py", "noise"]) == 1


# PSRR AND LINE REGULATION

PSRR_GRID = np.logspace(1, 7, 121)


def band_pass(frequency, peak, centre, quality):
    """A second-order band-pass, whose largest magnitude is exactly peak, at exactly centre."""
    s = 2j * np.pi * frequency / (2 * np.pi * centre)
    return peak * (s / quality) / (1 + s / quality + s**2)


def printed_psrr(folder, monkeypatch, capsys, response):
    write_table(folder / "psrr_op.txt", {"v(vref)": [1.2318]})
    rows = np.column_stack([PSRR_GRID, response.real, response.imag])
    np.savetxt(folder / "psrr.txt", rows, header="frequency v(vref) v(vref)", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["measure.py", "psrr"]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_psrr_worst_between_sweep_points(tmp_path, monkeypatch, capsys):
    # The peak lies at 447 kHz, between the points at 422 and 473 kHz, and is 14 dB below the supply.
    response = band_pass(PSRR_GRID, 10 ** (-14 / 20), 447e3, 0.5)
    printed = printed_psrr(tmp_path, monkeypatch, capsys, response)
    assert float(printed["psrr_min_db"]) == pytest.approx(14.0, abs=0.01)
    assert float(printed["psrr_min_khz"]) == pytest.approx(447, rel=0.01)
    assert float(printed["psrr_1k_db"]) == pytest.approx(-20 * math.log10(abs(band_pass(1e3, 10 ** (-14 / 20), 447e3, 0.5))), rel=1e-6)


def test_psrr_worst_at_the_end_of_the_sweep(tmp_path, monkeypatch, capsys):
    response = 1e-3 * (1 + 1j * PSRR_GRID / 1e5)
    printed = printed_psrr(tmp_path, monkeypatch, capsys, response)
    assert float(printed["psrr_min_db"]) == pytest.approx(-20 * math.log10(1e-3 * abs(1 + 100j)), abs=1e-3)
    assert float(printed["psrr_min_khz"]) == pytest.approx(1e4, rel=1e-9)


def synthetic_linereg(vref, supply=np.linspace(1.6, 2.0, 41)):
    vbe1 = np.full_like(supply, 0.714)
    return {"v-sweep": supply, "v(vref)": vref(supply), "v(xdut.xbody.vbe1)": vbe1, "v(xdut.xbody.vy)": vbe1 + 30e-6}


def test_line_regulation_of_a_line(tmp_path):
    write_table(tmp_path / "linereg.txt", synthetic_linereg(lambda supply: 1.2318 + 0.8e-3 * (supply - 1.8)))
    figures = measure.linereg(tmp_path)
    assert figures["line_reg_mv_per_v"] == pytest.approx(0.8, rel=1e-6)
    assert figures["line_reg_ppm_per_v"] == pytest.approx(0.8e-3 / 1.2318 * 1e6, rel=1e-6)
    assert figures["line_reg_steepest_mv_per_v"] == pytest.approx(0.8, rel=1e-6)


def test_line_regulation_takes_the_ends_and_the_steepest_step(tmp_path):
    # Flat above 1.7 V, rising 3 mV/V below it: the ends differ by 0.3 mV.
    write_table(tmp_path / "linereg.txt", synthetic_linereg(lambda supply: 1.2318 - 3e-3 * np.maximum(1.7 - supply, 0)))
    figures = measure.linereg(tmp_path)
    assert figures["line_reg_mv_per_v"] == pytest.approx(0.3 / 0.4, rel=1e-6)
    assert figures["line_reg_steepest_mv_per_v"] == pytest.approx(3, rel=1e-6)


def test_line_regulation_refuses_a_point_in_the_zero_state(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "linereg.txt", synthetic_linereg(lambda supply: np.where(supply < 1.63, 0.02, 1.2318)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "linereg"]) == 0
    printed = capsys.readouterr().out
    assert "line_reg" not in printed
    assert "20.0 mV at 1.6 V" in printed


def test_line_regulation_refuses_a_short_sweep(tmp_path):
    write_table(tmp_path / "linereg.txt", synthetic_linereg(lambda supply: np.full_like(supply, 1.2318), np.linspace(1.8, 2.0, 21)))
    with pytest.raises(measure.BenchError, match="not 1.6 to 2.0 V"):
        measure.linereg(tmp_path)


# SERIAL WRITES

SERIAL_VDD = 1.8
TAP_STEP = 0.9e-3
VREF_CODE_0 = 1.2334
FIRST_FRAME = 3e-6
FRAME_SPACING = 3e-6


def tap(code):
    return VREF_CODE_0 + code * TAP_STEP


def serial_writes(folder, frames, held, reads):
    """The tester's drives, SDO and VREF as wrdata writes them. Each frame is (bits sent, whether a load edge
    follows), held is VREF before each frame, and reads are SDO's levels before each shifting edge."""
    signals = {name: [(0.0, 0.0)] for name in ("rstn_drive", "sck_drive", "sdi_drive", "sld_drive", "sdo")}
    signals["vref"] = [(0.0, held[0])]

    def change(name, at, level):
        signals[name] += [(at, signals[name][-1][1]), (at + 2e-9, level)]

    change("rstn_drive", 1e-6, SERIAL_VDD)
    for number, ((bits, load), read) in enumerate(zip(frames, reads)):
        start = FIRST_FRAME + number * FRAME_SPACING
        for index, (bit, level) in enumerate(zip(bits, read)):
            change("sdi_drive", start + index * 100e-9, SERIAL_VDD * int(bit))
            change("sdo", start + index * 100e-9, SERIAL_VDD * int(level))
            change("sck_drive", start + index * 100e-9 + 50e-9, SERIAL_VDD)
            change("sck_drive", start + index * 100e-9 + 100e-9, 0.0)
        change("sdi_drive", start + len(bits) * 100e-9, 0.0)
        if load:
            edge = start + len(bits) * 100e-9 + 50e-9
            change("sld_drive", edge - 50e-9, SERIAL_VDD)
            change("sck_drive", edge, SERIAL_VDD)
            change("sck_drive", edge + 50e-9, 0.0)
            change("sld_drive", edge + 50e-9, 0.0)
            if number + 1 < len(held):
                change("vref", edge + 5e-9, held[number + 1])

    end = FIRST_FRAME + len(frames) * FRAME_SPACING
    time = np.unique(np.concatenate([[point[0] for point in points] for points in signals.values()] + [[end]]))
    columns = {"time": time}
    for name, points in signals.items():
        columns[f"v({name})"] = np.interp(time, *zip(*(points + [(end, points[-1][1])])))
    write_table(folder / "trim_write.txt", columns)
    return measure.trim_write(folder)


ENDS = [("100000", True), ("011111", True), ("000000", False)]
ENDS_READ = ["000000", "100000", "011111"]  # code 0 after reset, then -32, then +31


def test_writes_that_land_on_their_taps_and_read_back(tmp_path):
    figures = serial_writes(tmp_path, ENDS, [tap(0), tap(-32), tap(31)], ENDS_READ)
    assert figures["code_errors"] == 0
    assert figures["step_mv"] == pytest.approx(0.9, rel=1e-6)
    assert figures["worst_deviation_steps"] == pytest.approx(0, abs=1e-6)
    assert (figures["codes_held"], figures["frames_read_back"]) == (3, 3)


def test_a_code_more_than_half_a_step_off_its_tap_counts(tmp_path):
    figures = serial_writes(tmp_path, ENDS, [tap(0.6), tap(-32), tap(31)], ENDS_READ)
    assert figures["code_errors"] == 1
    assert figures["worst_deviation_steps"] == pytest.approx(0.6, rel=1e-6)


def test_a_code_within_half_a_step_does_not_count(tmp_path):
    assert serial_writes(tmp_path, ENDS, [tap(-0.4), tap(-32), tap(31)], ENDS_READ)["code_errors"] == 0


def test_a_wrong_bit_on_sdo_counts_its_frame(tmp_path):
    figures = serial_writes(tmp_path, ENDS, [tap(0), tap(-32), tap(31)], ["000000", "100001", "011111"])
    assert figures["code_errors"] == 1


# A short write of 0101 after +31 must leave +31 in force. Loaded, it would have put 110101 (-11) there.
SHORT = [("100000", True), ("011111", True), ("0101", True), ("000000", False)]


def test_a_short_write_keeps_the_code_in_force(tmp_path):
    figures = serial_writes(tmp_path, SHORT, [tap(0), tap(-32), tap(31), tap(31)], ["000000", "100000", "0111", "011111"])
    assert figures["code_errors"] == 0
    assert figures["frames_read_back"] == 4


def test_a_short_write_that_loads_counts_twice(tmp_path):
    figures = serial_writes(tmp_path, SHORT, [tap(0), tap(-32), tap(31), tap(-11)], ["000000", "100000", "0111", "110101"])
    assert figures["code_errors"] == 2


def test_writes_without_both_end_codes_fail(tmp_path):
    with pytest.raises(measure.BenchError, match="both end codes"):
        serial_writes(tmp_path, ENDS[:1] + ENDS[2:], [tap(0), tap(-32)], ["000000", "100000"])


def test_end_codes_at_one_level_count_every_code(tmp_path):
    figures = serial_writes(tmp_path, ENDS, [tap(0), tap(0), tap(0)], ENDS_READ)
    assert figures["code_errors"] == 3
    assert "worst_deviation_steps" not in figures


# TRIM STEPS

def write_trim_steps(folder, vref, taus=(1.2e-6, 1.36e-6, 1.14e-6)):
    write_table(folder / "trim_steps_codes.txt", {"v-sweep": np.arange(-32.0, 32.0), "v(vref)": vref})
    with open(folder / "trim_steps_tau.txt", "w") as stream:
        for code, tau in zip((-32, 0, 31), taus):
            stream.write(f"code = {code}\ntau = {tau:.10e}\n")


def test_trim_steps_of_even_taps(tmp_path):
    write_trim_steps(tmp_path, 1.2334 + 0.917e-3 * np.arange(-32, 32))
    figures = measure.trim_steps(tmp_path)
    assert figures["step_max_mv"] == pytest.approx(0.917, rel=1e-6)
    assert figures["tau_us"] == pytest.approx(1.36, rel=1e-6)


def test_trim_steps_takes_a_step_down_as_well(tmp_path):
    # Code +31 lands on the tap of code -12, so the sweep ends with a fall of 42 steps.
    taps = np.arange(-32, 32).astype(float)
    taps[-1] = -12
    write_trim_steps(tmp_path, 1.2334 + 0.917e-3 * taps)
    assert measure.trim_steps(tmp_path)["step_max_mv"] == pytest.approx(42 * 0.917, rel=1e-6)


def test_trim_steps_refuses_a_missing_code(tmp_path):
    write_trim_steps(tmp_path, 1.2334 + 0.917e-3 * np.arange(-32, 32))
    write_table(tmp_path / "trim_steps_codes.txt", {"v-sweep": np.arange(-32.0, 31.0), "v(vref)": np.full(63, 1.2334)})
    with pytest.raises(measure.BenchError):
        measure.trim_steps(tmp_path)


def test_trim_steps_refuses_a_missing_time_constant(tmp_path):
    write_trim_steps(tmp_path, 1.2334 + 0.917e-3 * np.arange(-32, 32), taus=(1.2e-6, 1.36e-6))
    with pytest.raises(measure.BenchError):
        measure.trim_steps(tmp_path)


def test_curvature_loop_without_its_current_run_fails(tmp_path):
    frequency = np.logspace(2, 9, 141)
    write_table(tmp_path / "curvature_loop_op.txt", {"v(vref)": np.array([1.2334])})
    write_table(tmp_path / "curvature_loop_v.txt", {"frequency": frequency, "v(gates)": np.ones(141), "i(probe)": np.ones(141)})
    with pytest.raises(measure.BenchError, match="curvature_loop_i.txt"):
        measure.curvature_loop(tmp_path, ["v(gates)", "i(probe)"])
