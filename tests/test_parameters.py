"""Model parameter extraction tests."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import parameters  # noqa: E402
import bench  # noqa: E402
import oropipe_model  # noqa: E402

VDD = 3.3


def tanh_amplifier(gain, limit=1.6, offset=0.0):
    vin = np.linspace(-2e-3, 2e-3, 2001)
    return vin, limit * np.tanh(gain * (vin - offset) / limit)


def step(slew, tau, size=-1.0, start=2e-9, stop=60e-9, dt=5e-12):
    """Slew-limited step into one pole: a ramp at slew until the error is slew * tau."""
    time = np.arange(0, stop, dt)
    rate = slew * 1e6
    linear = rate * tau
    ramp = (abs(size) - linear) / rate
    elapsed = np.clip(time - start, 0, None)
    magnitude = np.where(elapsed < ramp, rate * elapsed, abs(size) - linear * np.exp(-(elapsed - ramp) / tau))
    return time, np.sign(size) * magnitude


def test_chord_gain_of_a_known_curve():
    print("checking the gain over the swing of a tanh amplifier")
    vin, vout = tanh_amplifier(2000.0, offset=0.1e-3)
    levels, gains = parameters.gain_over_swing(vin, vout)
    expected = levels / (1.6 * np.arctanh(np.where(levels == 0, 1e-9, levels) / 1.6) / 2000.0)
    expected[levels == 0] = 2000.0
    assert np.allclose(gains, 20 * np.log10(expected), atol=0.02)
    assert gains[levels == 0][0] == pytest.approx(66.02, abs=0.02)


def test_half_gain_is_six_db_lower():
    vin, vout = tanh_amplifier(2000.0)
    _, full = parameters.gain_over_swing(vin, vout)
    vin, vout = tanh_amplifier(1000.0)
    _, half = parameters.gain_over_swing(vin, vout)
    assert np.all(full - half > 5.0)


def test_inverted_curve_fails():
    vin, vout = tanh_amplifier(2000.0)
    with pytest.raises(parameters.ParameterError):
        parameters.gain_over_swing(vin, -vout)


def test_short_sweep_fails():
    vin, vout = tanh_amplifier(2000.0)
    with pytest.raises(parameters.ParameterError, match="short of"):
        parameters.gain_over_swing(vin[900:1100], vout[900:1100])


def test_step_known_slew_and_tau():
    print("checking slew and time constant of a synthetic step")
    for size in (-1.0, 1.0):
        time, vout = step(400.0, 0.5e-9, size=size)
        slew, tau, final = parameters.step_response(time, vout, 2e-9)
        assert slew == pytest.approx(400.0, rel=0.02)
        assert tau == pytest.approx(0.5, rel=0.02)
        assert final == pytest.approx(size, abs=1e-6)


def test_step_distinguishes_slew_and_tau():
    time, vout = step(800.0, 0.3e-9)
    slew, tau, _ = parameters.step_response(time, vout, 2e-9)
    assert slew == pytest.approx(800.0, rel=0.02)
    assert tau == pytest.approx(0.3, rel=0.02)


def test_step_ignores_the_wrong_way_kick():
    time, vout = step(100.0, 3e-9, stop=80e-9)
    kick = 0.17 * np.exp(-np.clip(time - 2e-9, 0, None) / 0.3e-9) * (time >= 2e-9)
    slew, tau, _ = parameters.step_response(time, vout + kick, 2e-9)
    assert slew == pytest.approx(100.0, rel=0.03)
    assert tau == pytest.approx(3.0, rel=0.02)


def test_step_without_step_fails():
    time = np.linspace(0, 60e-9, 1000)
    with pytest.raises(parameters.ParameterError, match="too small"):
        parameters.step_response(time, np.zeros_like(time), 2e-9)


def test_unsettled_step_fails():
    time, vout = step(400.0, 1.2e-9, stop=6e-9)
    with pytest.raises(parameters.ParameterError):
        parameters.step_response(time, vout - 0.5 * time / 6e-9, 2e-9)


def phases(rises, width=10e-9, stop=100e-9, dt=0.05e-9):
    time = np.arange(0, stop, dt)
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + width)] = VDD
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.p2e)": level}


def test_amplify_time_takes_the_shortest():
    signals = phases([10e-9, 50e-9])
    assert parameters.amplify_time(signals, [21e-9, 59e-9]) == pytest.approx(9.0, abs=0.06)
    assert parameters.amplify_time(signals, [19e-9, 61e-9]) == pytest.approx(9.0, abs=0.06)


def test_amplify_time_without_phase_fails():
    signals = phases([])
    with pytest.raises(parameters.ParameterError):
        parameters.amplify_time(signals, [20e-9])


def test_log_values():
    path = os.path.join(CASES, "params_noise.log")
    values = parameters.log_values(path, ["noise_sampling_uv", "noise_amplify_uv"])
    assert values == {"noise_sampling_uv": pytest.approx(87.59124), "noise_amplify_uv": pytest.approx(93.50475)}


def test_log_missing_value_fails():
    with pytest.raises(parameters.ParameterError, match="lacks beta"):
        parameters.log_values(os.path.join(CASES, "params_noise.log"), ["beta"])
    with pytest.raises(parameters.ParameterError, match="missing"):
        parameters.log_values(os.path.join(CASES, "params_none.log"), ["beta"])


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("sweep vout slope\n1 2 3\n4 5 six\n")
    with pytest.raises(parameters.ParameterError, match="unreadable"):
        parameters.columns(str(path), 3)


def test_agreement_takes_the_largest_difference():
    model = oropipe_model.ideal_parameters()
    first = {"vin": 0.1, "vref": 1.0, "code": 0, "vout": 0.2 + 3e-3}
    second = {"vin": 0.6, "vref": 1.0, "code": 1, "vout": 0.2 - 5e-3}
    for records in ([first, second], [second, first]):
        rows, agreement = bench.compare(records, model)
        assert agreement == pytest.approx(5e-3 / 7.8125e-3, rel=1e-9)
        assert len(rows) == 2


def test_agreement_uses_the_transistor_code():
    model = oropipe_model.ideal_parameters()
    record = {"vin": 0.26, "vref": 1.0, "code": 0, "vout": 0.52}
    _, agreement = bench.compare([record], model)
    assert agreement == pytest.approx(0.0, abs=1e-9)


def test_bench_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FS_MSPS"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


def test_failed_simulation_fails(tmp_path):
    print("checking that an ngspice error stops the bench")
    (tmp_path / "broken.sp").write_text("Broken deck\nr1 a 0 1k\nvx a 0 dc 1\n.control\nlet x = nonsense(\n"
                                        "print x\n.endc\n.end\n")
    with pytest.raises(bench.RunError, match="broken failed"):
        bench.simulate("broken", str(tmp_path))


def test_quiet_simulation_passes(tmp_path):
    (tmp_path / "quiet.sp").write_text("Quiet deck\nr1 a 0 1k\nvx a 0 dc 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert bench.simulate("quiet", str(tmp_path)).endswith("quiet.log")


def test_gain_curve_drops_the_first_point(tmp_path):
    vin, vout = tanh_amplifier(2000.0)
    vout[0] = -0.8
    np.savetxt(tmp_path / "model_gain_curve.txt", np.c_[vin, vout, np.gradient(vout, vin)], header="x vout slope",
               comments="")
    sweep, level = parameters.gain_curve(str(tmp_path))
    assert sweep.size == vin.size - 1 and level[0] == vout[1]
    parameters.gain_over_swing(sweep, level)
    vout[1000] = vout[998]
    with pytest.raises(parameters.ParameterError, match="not monotonic"):
        parameters.gain_over_swing(vin[1:], vout[1:])


def test_missing_curve_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="missing"):
        parameters.gain_curve(str(tmp_path))
