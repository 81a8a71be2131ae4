"""Tests of the envelope model and its readers."""

import math

import numpy as np
import pytest

from pirquench import model
from pirquench import model_bench as blocks
from pirquench import model_run
from pirquench.measure import MeasureError

CAPACITANCE = 0.67e-12
TANK = 1.1e-3


def flat_stage(pair, tail=1.8e-3, noise=(3e-9, 3e-9)):
    """A stage whose pair conductance steps from zero to pair once the tail flows."""
    currents = np.array([0.0, 1e-6, tail])
    return model.Stage(currents, np.full(3, model.CARRIER_HZ), np.array([TANK, TANK, TANK - pair]),
                       np.full(3, CAPACITANCE), *noise)


def receiver(pair1=0.0, pair2=0.0, ratio=0.0, inject=1.0, on1=True, on2=True):
    grid = np.arange(-20e-9, 80e-9, 0.02e-9)
    tail1 = np.where(grid >= 0, 1.8e-3 if on1 else 0.0, 0.0)
    tail2 = np.where(grid >= 0, 1.8e-3 if on2 else 0.0, 0.0)
    timing = model.Timing(grid, tail1, tail2, np.where(grid < 0, 1.8e-3, 0.0), 40e-9,
                          np.linspace(5e-9, 14e-9, 16))
    detector = model.Detector(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.4, 0.8]), 1.2, 20e6)
    return model.Receiver(flat_stage(pair1), flat_stage(pair2), inject, ratio, timing, detector)


def test_limiter_is_linear_when_small_and_limits_when_steered():
    assert model.limiter(1e-4) == pytest.approx(1.0, rel=1e-3)
    assert model.limiter(1e4) == pytest.approx(4 / math.pi / 1e4, rel=1e-3)
    assert model.limiter(200.0) == pytest.approx(4 / math.pi / 200.0, rel=0.02)


def test_quenched_tank_settles_at_injection_over_conductance():
    rx = receiver(on1=False, on2=False)
    emf = 1e-3
    steps = np.arange(model.START_S, 40e-9 + model.AFTER_S, model.STEP_S)
    _, times, trace = rx.simulate([emf], 10e-9, periods=1, noise=False, kick=False, keep=True)
    amplitude = trace[-1][0][0]
    assert len(times) == len(steps)
    assert amplitude == pytest.approx(rx.injection * emf / TANK, rel=0.01)


def test_growth_rate_follows_net_conductance():
    pair = 2 * TANK
    rx = receiver(pair1=pair, on2=False)
    _, times, trace = rx.simulate([1e-6], 100e-9, periods=1, noise=False, kick=False, keep=True,
                                  second=False)
    envelope = np.array([row[0][0] for row in trace])
    span = (times > 5e-9) & (times < 12e-9)
    rate = np.polyfit(times[span], np.log(envelope[span]), 1)[0]
    assert rate == pytest.approx((pair - TANK) / (2 * CAPACITANCE), rel=0.03)


def test_quenched_noise_has_the_tank_variance():
    # A current density S into G and C leaves S / (4 C G) in each quadrature.
    rx = receiver(on1=False, on2=False)
    current = 4e-12
    rx.stage1.noise_off = rx.stage1.noise_on = 0.0
    rx.stage2.noise_off = rx.stage2.noise_on = current
    _, _, trace = rx.simulate([0.0], 10e-9, periods=4000, noise=True, kick=False, keep=True)
    envelopes = trace[-1][1]
    assert len(envelopes) == 4000
    assert np.mean(envelopes ** 2) / 2 == pytest.approx(current ** 2 / (4 * CAPACITANCE * TANK), rel=0.1)


def test_sensitivity_interpolates_the_last_crossing():
    powers = np.array([-90.0, -80.0, -70.0, -60.0])
    snr = np.array([0.0, 5.0, 15.0, 25.0])
    assert model.sensitivity(powers, snr) == pytest.approx(-75.0)


def test_sensitivity_takes_the_crossing_after_a_dip():
    powers = np.array([-90.0, -80.0, -70.0, -60.0])
    snr = np.array([12.0, 8.0, 11.0, 20.0])
    assert model.sensitivity(powers, snr) == pytest.approx(-80.0 + 10 * 2 / 3)


def test_sensitivity_never_reached_reads_the_highest_power():
    assert model.sensitivity([-90.0, -80.0], [1.0, 2.0]) == pytest.approx(-80.0)


def test_sensitivity_fails_when_garbled():
    with pytest.raises(ValueError):
        model.sensitivity([-90.0, -80.0], [1.0, float("nan")])
    with pytest.raises(ValueError):
        model.sensitivity([-80.0, -90.0], [1.0, 20.0])
    with pytest.raises(ValueError):
        model.sensitivity([-90.0], [20.0])


def test_agreement_takes_the_worse_error_in_either_order():
    transistor = {"stopped": 1.0, "level_60": 1.1, "level_50": 1.2}
    first = {"stopped": 1.0, "level_60": 1.1, "level_50": 1.22}
    error, parts = model_run.agreement(transistor, first)
    assert parts[0] == pytest.approx(0.1)
    assert parts[1] == pytest.approx(0.2)
    assert error == pytest.approx(20.0)
    second = {"stopped": 1.02, "level_60": 1.08, "level_50": 1.2}
    error, parts = model_run.agreement(transistor, second)
    assert parts == pytest.approx([0.1, 0.2])
    assert error == pytest.approx(20.0)


def test_agreement_fails_without_a_transistor_rise():
    flat = {"stopped": 1.0, "level_60": 1.2, "level_50": 1.2}
    with pytest.raises(MeasureError):
        model_run.agreement(flat, flat)


def test_tank_point_reads_a_parallel_tank(tmp_path):
    conductance, capacitance, inductance = 1.1e-3, 0.67e-12, 1 / ((2 * math.pi * 2.45e9) ** 2 * 0.67e-12)
    frequency = np.linspace(2.2e9, 2.7e9, 101)
    omega = 2 * math.pi * frequency
    admittance = conductance + 1j * (omega * capacitance - 1 / (omega * inductance))
    path = tmp_path / "tank.txt"
    lines = ["frequency yr yi"] + [f"{f:.9e} {y.real:.9e} {y.imag:.9e}" for f, y in zip(frequency, admittance)]
    path.write_text("\n".join(lines) + "\n")
    f0, g0, c0 = blocks.tank_point(path)
    assert f0 == pytest.approx(2.45e9, rel=1e-4)
    assert g0 == pytest.approx(conductance, rel=1e-6)
    assert c0 == pytest.approx(capacitance, rel=0.01)


def test_tank_point_fails_on_a_garbled_sweep(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text("frequency yr yi\n2.2e9 1e-3 nope\n")
    with pytest.raises(MeasureError):
        blocks.tank_point(path)
    path.write_text("frequency yr yi\n2.2e9 1e-3 1e-3\n2.3e9 1e-3 2e-3\n")
    with pytest.raises(MeasureError):
        blocks.tank_point(path)


def test_mismatch_offset_is_root_two_of_the_device_spread():
    values = [0.5 + 0.001 * (k % 2 * 2 - 1) for k in range(blocks.MISMATCH_DEVICES)]
    log = "\n".join(f"v(d{k}) = {v}" for k, v in enumerate(values))
    spread = np.std(values, ddof=1)
    assert blocks.read_mismatch(log) == pytest.approx(math.sqrt(2) * spread)


def test_mismatch_fails_when_missing_or_flat():
    with pytest.raises(blocks.BenchError):
        blocks.read_mismatch("v(d0) = 0.5\n")
    flat = "\n".join(f"v(d{k}) = 0.5" for k in range(blocks.MISMATCH_DEVICES))
    with pytest.raises(blocks.BenchError):
        blocks.read_mismatch(flat)


def test_best_code_takes_the_best_sensitivity_that_holds_the_slope():
    sweep = {
        3: {"sensitivity_dbm": -74.0, "slope_mv_db": 0.8},
        4: {"sensitivity_dbm": -76.0, "slope_mv_db": 0.7},
        5: {"sensitivity_dbm": -77.0, "slope_mv_db": 0.45},
        6: {"sensitivity_dbm": -78.0, "slope_mv_db": 0.3},
    }
    assert model_run.best_code(sweep) == 4
    reversed_sweep = {code: dict(values) for code, values in sweep.items()}
    reversed_sweep[3]["sensitivity_dbm"], reversed_sweep[4]["sensitivity_dbm"] = -76.0, -74.0
    assert model_run.best_code(reversed_sweep) == 3


def test_best_code_fails_when_no_code_holds_the_slope():
    with pytest.raises(model_run.RunError):
        model_run.best_code({0: {"sensitivity_dbm": -70.0, "slope_mv_db": 0.2}})


def sweep_text(codes):
    lines = ["# model sweep", ",".join(model_run.SWEEP_COLUMNS)]
    lines += [f"{code},{5 + 0.6 * code:.3f},{code:.2f},{10 + code:.3f},0.7,{-70 - code:.2f}" for code in codes]
    return "\n".join(lines) + "\n"


def test_model_sweep_reads_every_code(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text(sweep_text(range(16)))
    table = model_run.read_sweep(path)
    assert table[3]["delay_ns"] == pytest.approx(6.8)
    assert table[15]["sensitivity_dbm"] == pytest.approx(-85.0)


@pytest.mark.parametrize("text", [sweep_text(range(15)), sweep_text(range(16)).replace("0.7,-75", "x,-75")])
def test_model_sweep_fails_on_a_gap_or_garble(tmp_path, text):
    path = tmp_path / "model.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_run.read_sweep(path)


def test_steered_stage_settles_at_its_limit():
    rx = receiver(pair2=10 * TANK, ratio=0.1, on1=False)
    rx.stage2.limit = 1.1
    _, times, trace = rx.simulate([1e-3], 5e-9, periods=1, noise=False, kick=False, keep=True)
    swing = trace[int(np.argmin(np.abs(times - 38e-9)))][1][0]
    assert swing == pytest.approx(1.1 * 2 * 1.8e-3 / (math.pi * TANK), rel=0.03)
    assert model.limit_ratio(swing, 1.8e-3, TANK) == pytest.approx(1.1, rel=0.03)


def test_limit_ratio_fails_without_a_swing():
    with pytest.raises(ValueError):
        model.limit_ratio(0.0, 1.8e-3, TANK)


def agree_wave(path, levels, first_quench=0.7e-6):
    """A det_raw waveform that holds each section's level, and a q1 from first_quench on."""
    time = np.arange(0.0, model_run.AGREE_STOP_S + 1e-9, 1e-9)
    raw = np.full_like(time, np.nan)
    raw[time < model_run.SECTION_60[0]] = levels["stopped"]
    raw[(time >= model_run.SECTION_60[0]) & (time < model_run.SECTION_50[0])] = levels["level_60"]
    raw[time >= model_run.SECTION_50[0]] = levels["level_50"]
    phase = (time - first_quench) % 100e-9
    gate = np.where((time >= first_quench) & (phase < 40e-9), 1.8, 0.0)
    lines = ["time v(xdut.xanalog.det_raw) v(xdut.q1)"]
    lines += [f"{t:.12e} {r:.9f} {g:.3f}" for t, r, g in zip(time, raw, gate)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("levels", [
    {"stopped": 1.15, "level_60": 1.24, "level_50": 1.25},
    {"stopped": 1.25, "level_60": 1.24, "level_50": 1.15},
])
def test_agree_levels_reads_each_section(tmp_path, levels):
    agree_wave(tmp_path / "agree.txt", levels)
    read = model_run.agree_levels(tmp_path / "agree.txt", 1.8)
    for name, value in levels.items():
        assert read[name] == pytest.approx(value, abs=1e-6)


def test_agree_levels_fails_off_schedule_or_without_a_column(tmp_path):
    levels = {"stopped": 1.15, "level_60": 1.24, "level_50": 1.25}
    agree_wave(tmp_path / "late.txt", levels, first_quench=1.0e-6)
    with pytest.raises(MeasureError):
        model_run.agree_levels(tmp_path / "late.txt", 1.8)
    (tmp_path / "bad.txt").write_text("time v(xdut.q1)\n0 0\n1e-9 0\n")
    with pytest.raises(MeasureError):
        model_run.agree_levels(tmp_path / "bad.txt", 1.8)
