"""Result file records"""

import records

ORIGIN = {"date": "2026-01-02", "command": "python benches/x.py", "commit": "0123456789ab", "state": "clean",
          "cpu": 12.4, "wall": 7.6}


def test_run_section_lists_the_run_in_order():
    lines = records.run_section(ORIGIN, "Written by x.", [("block decks at once", 2)])
    assert lines == ["## Run", "", "Written by x.", "", "| Item | Value |", "|---|---|",
                     "| date | 2026-01-02 |", "| command | `python benches/x.py` |", "| commit | 0123456789ab |",
                     "| tree | clean |", "| block decks at once | 2 |", "| CPU time of the whole run (s) | 12 |",
                     "| wall time of the whole run (s) | 8 |", ""]


def test_table_has_a_column_for_each_entry():
    rows = [("double", lambda entry: f"{2 * entry}"), ("square", lambda entry: f"{entry ** 2}")]
    assert records.table("Figure", ["a", "b", "c"], rows, [1, 2, 3]) == [
        "| Figure | a | b | c |", "|---|---|---|---|", "| double | 2 | 4 | 6 |", "| square | 1 | 4 | 9 |"]


def test_close_adds_cpu_and_wall_time():
    origin = dict(ORIGIN)
    records.close(origin, started=0.0)
    assert origin["cpu"] > 0 and origin["wall"] > 1e9


def test_provenance_describes_this_tree():
    origin = records.provenance("test")
    assert len(origin["commit"]) == 12 and origin["state"].startswith(("clean", "not clean"))
    assert origin["clean"] == (origin["state"] == "clean")
