"""The unit-map centroid check that the layout scripts run before writing GDS."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import centroid  # noqa: E402


def test_centred_row_passes():
    assert centroid.check("k", "DBBBABBBBBBBBBBABBBD", ["A", "B"]) == (9.5, 0.0)


@pytest.mark.parametrize("labels", [["A", "B"], ["B", "A"]])
def test_both_units_at_one_end_fails_in_either_order(labels):
    with pytest.raises(centroid.CentroidError, match="centroid of k"):
        centroid.check("k", "DBBBBBBBBBBBBBBBAABD", labels)


def test_one_unit_moved_by_one_pitch_fails():
    with pytest.raises(centroid.CentroidError):
        centroid.check("k", "DBBBBABBBBBBBBBABBBD", ["A", "B"])


def test_two_dimensional_map():
    assert centroid.check("dac", ["ABBA", "BAAB"], ["A", "B"]) == (1.5, 0.5)
    with pytest.raises(centroid.CentroidError):
        centroid.check("dac", ["ABA", "BAB"], ["A", "B"])


def test_list_of_labels_row():
    row = [["D", "h1", "h2", "h2", "h1", "D"]]
    assert centroid.check("p2", row, ["h1", "h2"]) == (2.5, 0.0)


def test_count_mismatch_and_missing_label_fail():
    with pytest.raises(centroid.CentroidError, match="expected 3"):
        centroid.check("k", "DABAD", ["A", "B"], counts={"A": 3})
    with pytest.raises(centroid.CentroidError, match="no unit 'C'"):
        centroid.check("k", "DABAD", ["A", "C"])
    with pytest.raises(centroid.CentroidError, match="no labels"):
        centroid.check("k", "DABAD", [])
