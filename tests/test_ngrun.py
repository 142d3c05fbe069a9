"""Corner and crossing entries of the designers' runner."""
import pytest

from benches import ngrun


def test_corner_or_crossing_reads_the_limits_file_and_the_crossings():
    ss = ngrun.corner_or_crossing("ss")
    assert (ss["process"], ss["vdd"], ss["temp"]) == ("ss", 0.665, 125)
    cold = ngrun.corner_or_crossing("slow_cold")
    assert (cold["process"], cold["vdd"], cold["temp"]) == ("ss", 0.665, -40)
    assert cold["params"]["rmul"] == 1.2
    hot = ngrun.corner_or_crossing("fast_hot_low")
    assert (hot["process"], hot["vdd"], hot["temp"]) == ("ff", 0.665, 125)


def test_corner_or_crossing_refuses_an_unknown_name():
    with pytest.raises(SystemExit):
        ngrun.corner_or_crossing("nokit_corner")


def test_header_of_a_crossing_sets_its_supply_and_temperature():
    text = ngrun.header(ngrun.corner_or_crossing("ss_passives_low"))
    assert ".param vdd=0.665" in text and ".temp 125" in text and ".param rmul=0.8" in text
    assert "7nm_SS.pm" in text
