import pytest

from benches import band_temp

BODY = """title
.param lowpower=0 band=8
.include ../circuits/vco.spice
.include ../circuits/cml_div2.spice
.include coil.spice
.control
.endc
.end
"""


def run(above, centre, below):
    return {"above": above, "centre": centre, "below": below}


def test_drift_known_answer_and_sign():
    cold = run(3.63, 3.60, 3.57)
    hot = run(3.645, 3.615, 3.585)
    megahertz, spacings = band_temp.drift(cold, hot)
    assert megahertz == pytest.approx(15.0)
    assert spacings == pytest.approx(0.5)
    megahertz, spacings = band_temp.drift(hot, cold)
    assert megahertz == pytest.approx(-15.0)
    assert spacings == pytest.approx(0.5)


def test_drift_takes_the_nearer_neighbour_in_both_orders():
    wide = run(3.66, 3.60, 3.57)
    narrow = run(3.63, 3.60, 3.54)
    hot = run(3.70, 3.612, 3.52)
    assert band_temp.drift(wide, hot)[1] == pytest.approx(0.4)
    assert band_temp.drift(narrow, hot)[1] == pytest.approx(0.4)
    assert band_temp.drift(hot, wide)[1] == pytest.approx(0.4)


def test_frequencies_fail_on_dead_missing_or_disordered_runs():
    good = {"f_ghz_above": 3.63, "f_ghz_centre": 3.60, "f_ghz_below": 3.57}
    assert band_temp.frequencies(good, "x") == run(3.63, 3.60, 3.57)
    with pytest.raises(band_temp.BenchError):
        band_temp.frequencies({**good, "dead_centre": 1.0}, "x")
    with pytest.raises(band_temp.BenchError):
        band_temp.frequencies({"f_ghz_above": 3.63, "f_ghz_centre": 3.60}, "x")
    with pytest.raises(band_temp.BenchError):
        band_temp.frequencies({"f_ghz_above": 3.57, "f_ghz_centre": 3.60, "f_ghz_below": 3.63}, "x")


def test_deck_sets_the_corner_and_the_conditions_last():
    text = band_temp.deck(BODY, "ss", -40, 1, 9)
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".temp -40" in lines
    assert ".param vdd=1.14" in lines
    assert any(line.endswith("cornerMOShv.lib mos_ss") for line in lines)
    assert lines[-2] == ".param lowpower=1 band=9"
    assert lines[-1] == ".end"
    assert "../circuits" not in text


def test_deck_refuses_a_body_without_its_includes():
    with pytest.raises(band_temp.BenchError):
        band_temp.deck(BODY.replace(".include coil.spice\n", ""), "ff", 125, 0, 8)
