"""Stage model tests."""
import importlib.util
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import oropipe_model  # noqa: E402

INPUTS = np.linspace(-1.0, 1.0, 401)


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def patched(tmp_path, patch):
    """A copy of the model with a deliberate test bug applied."""
    os.makedirs(tmp_path / "model")
    shutil.copy(os.path.join(ROOT, "model", "oropipe_model.py"), tmp_path / "model")
    with open(os.path.join(CASES, patch)) as handle:
        result = subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=handle,
                                capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return load(tmp_path / "model" / "oropipe_model.py", f"model_{patch.split('.')[0]}")


def ideal_errors(module):
    """Largest |residue - (2 Vin - D Vref)| of the ideal stage over the input range."""
    parameters = module.ideal_parameters()
    worst = 0.0
    for vref in (1.0, 0.9):
        for vin in INPUTS * vref:
            vout, code = module.residue(float(vin), parameters, vref=vref)
            worst = max(worst, abs(vout - (2 * vin - code * vref)))
    return worst


def noise_ratio(module, samples=4000):
    """Measured over expected residue noise at zero input."""
    parameters = module.ideal_parameters()
    parameters.update(ktc_uv=300.0, noise_amplify_uv=400.0)
    rng = np.random.default_rng(3)
    outputs = [module.residue(0.0, parameters, rng=rng)[0] for _ in range(samples)]
    expected = 2 * np.hypot(300e-6, 400e-6)
    return np.std(outputs) / expected


def test_ideal_stage_is_exact():
    print("checking the ideal residue at every code")
    assert ideal_errors(oropipe_model) == 0.0
    codes = {oropipe_model.residue(float(vin), oropipe_model.ideal_parameters())[1] for vin in INPUTS}
    assert codes == {-1, 0, 1}


def test_known_residues():
    parameters = oropipe_model.ideal_parameters()
    assert oropipe_model.residue(0.6, parameters) == (pytest.approx(0.2, abs=1e-12), 1)
    assert oropipe_model.residue(-0.6, parameters) == (pytest.approx(-0.2, abs=1e-12), -1)
    assert oropipe_model.residue(0.2, parameters) == (pytest.approx(0.4, abs=1e-12), 0)


def test_flipped_reference_is_caught(tmp_path):
    print("checking that a flipped Vref sign fails the ideal check")
    assert ideal_errors(patched(tmp_path, "model_vref_sign.patch")) > 1.0


def test_noise_is_at_its_figure():
    assert noise_ratio(oropipe_model) == pytest.approx(1.0, abs=0.05)


def test_doubled_noise_is_caught(tmp_path):
    print("checking that doubled amplify noise fails the noise check")
    assert abs(noise_ratio(patched(tmp_path, "model_noise_double.patch")) - 1.0) > 0.3


def test_finite_gain_at_output_level():
    parameters = oropipe_model.ideal_parameters()
    parameters.update(gain_swing_v=[-2.0, -0.9, 0.0, 0.9, 2.0], gain_swing_db=[40.0, 40.0, 60.0, 46.0, 46.0],
                      beta=0.5)
    high, _ = oropipe_model.residue(0.5, parameters, code=0)
    assert high == pytest.approx(1.0 / (1 + 1 / (10 ** (46 / 20) * 0.5)), rel=1e-9)
    low, _ = oropipe_model.residue(-0.5, parameters, code=0)
    assert low == pytest.approx(-1.0 / (1 + 1 / (100 * 0.5)), rel=1e-9)
    small, _ = oropipe_model.residue(0.0001, parameters)
    assert small == pytest.approx(0.0002 / (1 + 1 / (1000 * 0.5)), rel=1e-3)


def test_settling_pole_and_slew():
    parameters = oropipe_model.ideal_parameters()
    parameters.update(tau_ns=2.0, amplify_ns=10.0, slew_v_per_us=1e6)
    assert oropipe_model.settled(0.5, parameters) == pytest.approx(0.5 * (1 - np.exp(-5)), rel=1e-12)
    assert oropipe_model.settled(-0.5, parameters) == pytest.approx(-0.5 * (1 - np.exp(-5)), rel=1e-12)
    parameters.update(slew_v_per_us=100.0)
    slewing = (1.0 - 100e6 * 2e-9) / 100e6
    error = 100e6 * 2e-9 * np.exp(-(10e-9 - slewing) / 2e-9)
    assert oropipe_model.settled(1.0, parameters) == pytest.approx(1.0 - error, rel=1e-12)


def test_comparator_offsets_move_their_own_threshold():
    parameters = oropipe_model.ideal_parameters()
    parameters.update(offset_hi_mv=10.0, offset_lo_mv=-20.0)
    assert oropipe_model.decision(0.255, 1.0, parameters) == 0
    assert oropipe_model.decision(0.265, 1.0, parameters) == 1
    assert oropipe_model.decision(-0.265, 1.0, parameters) == 0
    assert oropipe_model.decision(-0.275, 1.0, parameters) == -1


def test_correction_codes():
    assert oropipe_model.corrected(1, 0, 127) == 255
    assert oropipe_model.corrected(0, 1, 64) == 128
    assert oropipe_model.corrected(0, 0, 0) == 0
    assert oropipe_model.corrected(1, 1, 0) == 192
    assert oropipe_model.corrected(1, 1, 127) == 255
    assert oropipe_model.backend(1.0) == 127
    assert oropipe_model.backend(-1.0) == 0


def test_ideal_converter_figures():
    parameters = oropipe_model.ideal_parameters()
    sndr, _ = oropipe_model.sine_sndr(parameters, samples=1024, cycles=31)
    assert sndr == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=1.0)
    _, _, inl = oropipe_model.ramp_inl(parameters)
    assert np.max(np.abs(inl)) < 0.1


def test_gain_error_shows_in_inl():
    parameters = oropipe_model.ideal_parameters()
    parameters.update(cs_over_cf=1.03)
    _, _, inl = oropipe_model.ramp_inl(parameters)
    assert np.max(np.abs(inl)) > 1.0


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_parameter_file_round_trip(tmp_path):
    path = str(tmp_path / "params.json")
    oropipe_model.save_parameters(oropipe_model.ideal_parameters(), path, "test")
    assert oropipe_model.load_parameters(path)["beta"] == 0.5


def test_truncated_parameter_file_fails(tmp_path):
    good = json.dumps(oropipe_model.ideal_parameters())
    path = write(tmp_path / "params.json", good[: len(good) // 2])
    with pytest.raises(oropipe_model.ModelError, match="garbled parameter file"):
        oropipe_model.load_parameters(path)


def test_garbled_parameter_file_fails(tmp_path):
    parameters = oropipe_model.ideal_parameters()
    parameters["tau_ns"] = "fast"
    path = write(tmp_path / "params.json", json.dumps(parameters))
    with pytest.raises(oropipe_model.ModelError, match="tau_ns is not a number"):
        oropipe_model.load_parameters(path)
    with pytest.raises(oropipe_model.ModelError, match="garbled parameter file"):
        oropipe_model.load_parameters(os.path.join(CASES, "model_params_garbled.json"))


def test_missing_parameter_fails(tmp_path):
    parameters = oropipe_model.ideal_parameters()
    del parameters["beta"]
    path = write(tmp_path / "params.json", json.dumps(parameters))
    with pytest.raises(oropipe_model.ModelError, match="missing beta"):
        oropipe_model.load_parameters(path)
    with pytest.raises(oropipe_model.ModelError, match="missing parameter file"):
        oropipe_model.load_parameters(str(tmp_path / "none.json"))


def test_command_fails_on_garbled_file():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "oropipe_model.py"), "check",
                             os.path.join(CASES, "model_params_garbled.json")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled parameter file" in result.stderr


def test_vectors_are_current(tmp_path):
    print("regenerating the correction vectors")
    path = str(tmp_path / "dec_vectors.txt")
    oropipe_model.write_vectors(path)
    with open(path) as fresh, open(os.path.join(CASES, "dec_vectors.txt")) as stored:
        assert fresh.read().split("\n")[1:] == stored.read().split("\n")[1:]
    rows = np.loadtxt(path, comments="#", dtype=int)
    assert rows.shape[1] == 4
    assert {(d1, d0) for d1, d0 in rows[:, :2]} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert rows[:, 3].min() == 0 and rows[:, 3].max() == 255
    expected = np.clip(64 * (2 * rows[:, 0] + rows[:, 1]) + rows[:, 2], 0, 255)
    assert np.array_equal(rows[:, 3], expected)
