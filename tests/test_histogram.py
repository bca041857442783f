# ============================================================================
# test_histogram.py  Bins, medians and unreadable reference tables
# ============================================================================
from pathlib import Path

import pytest

from sortarc.histogram import (BIN_EDGES, HistogramError, bin_counts, median_abs, read_entries,
                               report)

CASES = Path(__file__).parent / "cases" / "histogram"


def test_bin_edges_are_closed_below():
    counts = bin_counts([-50.0, -50.01, 0.0, -0.01, 50.0, 49.99])
    assert counts[0] == 1                      # -50.01
    assert counts[1] == 1                      # -50.0
    zero = BIN_EDGES.index(0)
    assert counts[zero] == 1                   # -0.01
    assert counts[zero + 1] == 1               # 0.0
    assert counts[-2] == 1 and counts[-1] == 1  # 49.99 and 50.0
    assert sum(counts) == 6


def test_errors_and_medians_worked_out():
    entries = read_entries(CASES / "reference_small.csv")
    assert [round(entry["error_pct"], 9) for entry in entries] == [-10.0, 20.0, -50.0, 5.0]
    assert [entry["conditional"] for entry in entries] == [False, False, True, True]

    # all: |errors| 10 20 50 5, median 15; default arcs: 10 and 20, median 15
    text = report(CASES / "reference_small.csv", "tt_100C_1v80", "a test run")
    assert "| all | 4 | 15.00 |" in text
    assert "| default arcs only | 2 | 15.00 |" in text
    assert "`a test run`" in text
    assert "| combinational | 4 | 15.00 |" in text


def test_medians_per_timing_type(tmp_path):
    table = tmp_path / "reference.csv"
    table.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                     "case_cell,A-Z,combinational,cell_rise,0 0,90,100\n"
                     "case_cell,TE_B-Z,three_state_enable,cell_rise,0 0,130,100\n"
                     "case_cell,TE_B-Z,three_state_enable,cell_fall,0 0,110,100\n"
                     "case_cell,TE_B-Z,three_state_disable,cell_rise,0 0,60,100\n")
    text = report(table, "tt_100C_1v80", "a test run")
    assert "| combinational | 1 | 10.00 |" in text
    assert "| three_state_enable | 2 | 20.00 |" in text
    assert "| three_state_disable | 1 | 40.00 |" in text


def test_median_unequal_both_orders():
    assert median_abs([-30.0, 10.0, 20.0]) == 20.0
    assert median_abs([20.0, 10.0, -30.0]) == 20.0


@pytest.mark.parametrize("name, match", [("none.csv", "missing"),
                                         ("reference_garbled.csv", "unreadable"),
                                         ("reference_columns.csv", "columns")])
def test_bad_tables_fail(name, match):
    with pytest.raises(HistogramError, match=match):
        read_entries(CASES / name)


def test_empty_median_fails():
    with pytest.raises(HistogramError):
        median_abs([])
