# ---------------------------------------------------------------------------
# test_playback.py : linear model prediction, bound and saved-model checks
# ---------------------------------------------------------------------------

import json

import pytest

from ersa import playback
from ersa.data import ErsaError

ENTRY = {"kind": "cell_fall", "slew": 0.1, "load": 0.01, "state": "", "nominal": 0.100,
         "global_": {"sw_polycd": 0.002, "sw_activecd": -0.001}, "mismatch": {"XNA": 0.003}}


def test_prediction_by_hand():
    model = playback.predicted(ENTRY, {"sw_polycd": 1.5, "sw_activecd": -2.0}, {"XNA": -0.5})
    # 100 + 2 * 1.5 + (-1) * (-2) + 3 * (-0.5) = 103.5 ps
    assert model == pytest.approx(0.1035)


def test_prediction_without_a_draw_fails():
    with pytest.raises(ErsaError, match="no draw for XNA"):
        playback.predicted(ENTRY, {"sw_polycd": 0.0, "sw_activecd": 0.0}, {})


@pytest.mark.parametrize("simulated, model, expected", [
    (0.100, 0.1049, True),     # 4.9 % above
    (0.100, 0.1051, False),    # just past 5 %
    (0.100, 0.0951, True),     # below, within
    (0.100, 0.0949, False),    # below, just past
    (0.020, 0.0219, True),     # 2 ps floor
    (0.020, 0.0221, False),    # just past 2 ps
])
def test_bound_just_past_each_limit_on_both_sides(simulated, model, expected):
    assert playback.within(simulated, model) is expected


def test_middle_point_of_a_four_by_four_grid():
    entries = [dict(ENTRY, slew=slew, load=load) for slew in (0.01, 0.05, 0.3, 1.5)
               for load in (0.0005, 0.004, 0.03, 0.18)]
    assert playback.middle_point(entries) == (0.05, 0.004)


def write(tmp_path, document) -> str:
    path = tmp_path / "lib.sensitivity.json"
    path.write_text(json.dumps(document) if isinstance(document, dict) else document)
    return path


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ErsaError, match="not found"):
        playback.read_model(tmp_path / "none.sensitivity.json")


def test_garbled_model_file_fails(tmp_path):
    with pytest.raises(ErsaError, match="not JSON"):
        playback.read_model(write(tmp_path, "{ groups"))


@pytest.mark.parametrize("document, message", [
    ({"groups": []}, "no 'corner' section"),
    ({"corner": "tt_025C_1v80", "groups": []}, "no group saved"),
    ({"corner": "tt_025C_1v80", "groups": [{"cell": "nand"}]}, "has no 'related_pin'"),
])
def test_model_file_without_a_section_fails(tmp_path, document, message):
    with pytest.raises(ErsaError, match=message):
        playback.read_model(write(tmp_path, document))


def test_entry_without_its_sensitivities_fails(tmp_path):
    group = {"cell": "nand", "related_pin": "A", "pin": "Y", "timing_type": "combinational",
             "timing_sense": "negative_unate", "variation": {}, "entries": [{"kind": "cell_fall"}]}
    with pytest.raises(ErsaError, match="has no 'slew'"):
        playback.read_model(write(tmp_path, {"corner": "tt_025C_1v80", "groups": [group]}))
