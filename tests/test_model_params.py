import copy
import json

import pytest

from model import Params, ParamsError
from tests.test_model_cases import SYNTHETIC, synthetic


def case():
    return copy.deepcopy(SYNTHETIC)


def test_figures_of_the_synthetic_set():
    params = synthetic()
    assert params.corner == "tt"
    assert params.frequency(8, 263) == pytest.approx(4.008e9, rel=1e-4)
    assert params.trim_lsb(8) == pytest.approx(6.5e-5, rel=0.01)
    assert 0.04 < params.band_step(8) < 0.07
    assert params.gain() == pytest.approx(4 * (2 / 0.3 - 1))
    assert params.correction(3, -0.3) == pytest.approx(-0.051, abs=0.002)
    assert max(params.response[3][1]) == pytest.approx(0.076, abs=0.001)


def test_frequency_rises_with_trim_and_falls_with_band():
    params = synthetic()
    assert params.frequency(8, 300) > params.frequency(8, 200)
    assert params.frequency(9, 256) < params.frequency(8, 256)
    assert params.frequency(8, 0) < params.frequency(8, 511)


def test_phase_response_slope_and_sign():
    params = synthetic()
    assert params.correction(3, 0.0) == 0.0
    assert params.correction(3, 0.01) == pytest.approx(0.01 * params.beta, rel=0.01)
    assert params.correction(3, -0.01) == pytest.approx(-0.01 * params.beta, rel=0.01)
    # a whole cycle off is the same lock point
    assert params.correction(3, 1.01) == pytest.approx(params.correction(3, 0.01))


def test_save_and_load_round_trip(tmp_path):
    params = synthetic()
    params.save(tmp_path / "copy.json")
    again = Params.load(tmp_path / "copy.json")
    assert again.to_dict() == params.to_dict()


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "none.json")


def garble(data, path, value):
    *parents, last = path
    target = data
    for key in parents:
        target = target[key]
    if value is KeyError:
        del target[last]
    else:
        target[last] = value
    return data


@pytest.mark.parametrize("path, value", [
    (("source",), ""),
    (("source",), KeyError),
    (("corner",), KeyError),
    (("noise",), KeyError),
    (("noise", "sampler_rms_s"), KeyError),
    (("noise", "sampler_rms_s"), "0.3 ps"),
    (("noise", "sampler_rms_s"), -1e-12),
    (("noise", "spare"), 1.0),
    (("timing", "delta_s"), float("nan")),
    (("timing", "delta_s"), None),
    (("timing", "delta_s"), True),
    (("timing", "window_early_s"), KeyError),
    (("timing", "window_late_s"), KeyError),
    (("timing", "window_early_s"), 0.0),
    (("timing", "window_late_s"), -7.5e-12),
    (("timing", "window_late_s"), "7.5 ps"),
    (("tuning", "trims"), [511, 0]),
    (("tuning", "bands"), [0, 0]),
    (("tuning", "frequency_hz"), [[4e9, 4.1e9]]),
    (("injection", "beta"), 0.0),
    (("injection", "response"), {}),
    (("bias", "pole_hz"), "3 MHz"),
    (("extra",), 1),
])
def test_garbled_field_fails(tmp_path, path, value):
    file = tmp_path / "garbled.json"
    file.write_text(json.dumps(garble(case(), path, value)))
    with pytest.raises(ParamsError):
        Params.load(file)


def test_ragged_tables_fail(tmp_path):
    for change in ("row", "curve"):
        data = case()
        if change == "row":
            data["tuning"]["frequency_hz"][3] = [4e9]
        else:
            data["injection"]["response"]["2"]["correction_ui"].pop()
        file = tmp_path / f"{change}.json"
        file.write_text(json.dumps(data))
        with pytest.raises(ParamsError):
            Params.load(file)


@pytest.mark.parametrize("text", ["", "{", "[]", "{\"source\": \"x\"}", "\u00ff\u00fe"])
def test_not_a_parameter_file_fails(tmp_path, text):
    file = tmp_path / "bad.json"
    file.write_text(text, encoding="latin-1")
    with pytest.raises(ParamsError):
        Params.load(file)


def test_band_outside_the_table_fails():
    params = synthetic()
    data = case()
    data["tuning"]["bands"] = data["tuning"]["bands"][:4]
    data["tuning"]["frequency_hz"] = data["tuning"]["frequency_hz"][:4]
    short = Params.from_dict(data)
    assert short.frequency(3, 256) == params.frequency(3, 256)
    with pytest.raises(ParamsError):
        short.frequency(8, 256)


def test_short_response_table_wraps_across_half_a_ui():
    data = case()
    for curve in data["injection"]["response"].values():
        curve["error_ui"], curve["correction_ui"] = [-0.3, 0.0, 0.2], [-0.05, 0.0, 0.06]
    params = Params.from_dict(data)
    assert params.correction(3, 0.1) == pytest.approx(0.03)
    # 0.2 to 0.7 joins 0.06 to -0.05
    assert params.correction(3, 0.45) == pytest.approx(0.06 - 0.11 * 0.25 / 0.5)
    assert params.correction(3, -0.45) == pytest.approx(0.06 - 0.11 * 0.35 / 0.5)
