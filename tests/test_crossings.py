import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "benches" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """noise ss_bcs_hot: nf_worst_db=5.2252, nf_high_db=3.9706, nf_low_db=5.2252
row {first}
row {second}
Not a sign-off.
"""
MET = "nf, met on the schematic: 4.2 dB (at most 5) at ss_bcs_hot"
MISSED = "nf_hot, missed on the schematic: 5.2252 dB (at most 5) at ss_bcs_hot"


# SIGNOFF SIM OUTPUT

@pytest.mark.parametrize("first, second", [(MET, MISSED), (MISSED, MET)])
def test_missed_row_found_in_either_order(first, second):
    output = OUTPUT.format(first=first, second=second)
    figures, rows, missed = crossings.parse(output, "noise", "ss_bcs_hot", {"nf", "nf_hot"})

    assert figures == {"nf_worst_db": "5.2252", "nf_high_db": "3.9706", "nf_low_db": "5.2252"}
    assert sorted(name for name, _ in rows) == ["nf", "nf_hot"]
    assert missed == ["nf_hot"]
    assert crossings.verdict({"figures": figures, "rows": rows, "missed": missed, "status": 1}) == "not met: nf_hot"


def test_row_that_does_not_bind_is_left_out():
    output = OUTPUT.format(first=MET, second=MISSED)
    figures, rows, missed = crossings.parse(output, "noise", "ss_bcs_hot", {"nf"})
    assert missed == []
    assert crossings.verdict({"figures": figures, "rows": rows, "missed": missed, "status": 0}) == "met: nf"


def test_no_figures_is_a_failed_run():
    figures, rows, missed = crossings.parse("SIGNOFF ERROR: no bench noise\n", "noise", "ss_bcs_hot", {"nf"})
    assert figures == {}
    assert crossings.verdict({"figures": figures, "rows": rows, "missed": missed, "status": 2}) == "failed to run (exit 2)"


def test_garbled_figure_line_fails():
    with pytest.raises(ValueError, match="cannot read 'nf_high_db 3.9'"):
        crossings.parse("noise tt: nf_worst_db=4.1, nf_high_db 3.9\n", "noise", "tt", {"nf"})


# ROWS THAT BIND A CROSSING

def test_binding_rows_from_the_configuration():
    hot = crossings.binding_rows("ss_bcs_hot")
    cold = crossings.binding_rows("ss_cold")
    assert "s21_high" in hot and "s21_high" in cold
    assert "nf_typical" not in hot          # stretch
    assert "power" not in hot               # held at tt alone
    assert "headroom" in cold and "headroom" not in hot


# RECORD WITH ONE SECTION A VIEW

RECORD = {"crossing": "ss_cold", "bench": "hold", "status": "0", "figures": {},
          "rows": [("hold_droop", "met")], "missed": [], "operating_point": "DC",
          "commit": "0123456789 clean", "started": "2026-01-02 03:04 UTC", "solvers": {"SPARSE 1.3"}}


def record(value, commit="0123456789 clean"):
    return dict(RECORD, figures={"droop_mv": value}, commit=commit)


@pytest.mark.parametrize("first, second", [("Schematic", "Extracted cells (lna_core)"),
                                           ("Extracted cells (lna_core)", "Schematic")])
def test_a_run_keeps_the_other_section(tmp_path, first, second):
    path = tmp_path / "crossings.rst"
    crossings.write_record([record("1.5")], first, path)
    crossings.write_record([record("2.5")], second, path)
    crossings.write_record([record("3.5")], second, path)
    text = path.read_text()
    found = crossings.sections(text)

    assert sorted(found) == ["Extracted cells (lna_core)", "Schematic"]
    assert "droop_mv = 1.5" in found[first] and "droop_mv = 3.5" in found[second]
    assert "2.5" not in text
    assert text.index("Schematic\n---") < text.index("Extracted cells (lna_core)\n---")


def test_record_without_sections_keeps_only_the_new_one(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text("Crossings\n=========\n\nno table here\n")
    crossings.write_record([record("1.5")], "Schematic", path)
    assert list(crossings.sections(path.read_text())) == ["Schematic"]
    assert "no table here" not in path.read_text()


def test_old_sections_are_marked_superseded_once(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text(crossings.HEAD + "\nSchematic\n---------\n\nold table\n")
    crossings.write_record([record("1.5", "aaaaaaaaaa clean")], "Extracted cells (lna_core)", path)
    crossings.write_record([record("2.5", "bbbbbbbbbb with uncommitted changes")], "Extracted cells (lna_core)", path)
    found = crossings.sections(path.read_text())

    assert found["Schematic"].count(crossings.SUPERSEDED) == 1
    assert "made before this record named" in found["Schematic"]
    assert crossings.SUPERSEDED not in found["Extracted cells (lna_core)"]
    assert "Run at commit bbbbbbbbbb (with uncommitted changes)" in " ".join(found["Extracted cells (lna_core)"].split())


def test_a_section_made_at_an_older_commit_names_it(tmp_path):
    path = tmp_path / "crossings.rst"
    crossings.write_record([record("1.5", "aaaaaaaaaa clean")], "Schematic", path)
    crossings.write_record([record("2.5", "bbbbbbbbbb clean")], "Extracted cells (lna_core)", path)
    schematic = " ".join(crossings.sections(path.read_text())["Schematic"].split())
    assert "made at commit aaaaaaaaaa (clean), and replaced by the runs at commit bbbbbbbbbb (clean)" in schematic


# RUN LINE AND LOGS

def test_run_line_spans_every_commit_and_start_in_either_order():
    early = dict(record("1", "aaaaaaaaaa clean"), started="2026-01-02 03:04 UTC")
    late = dict(record("2", "bbbbbbbbbb clean"), started="2026-01-03 05:06 UTC", solvers={"KLU"})
    for records in ([early, late], [late, early]):
        line = " ".join(crossings.run_line(records).split())
        assert "aaaaaaaaaa (clean) and bbbbbbbbbb (clean)" in line
        assert "from 2026-01-02 03:04 UTC to 2026-01-03 05:06 UTC" in line
        assert "KLU and SPARSE 1.3 solver" in line


def test_solver_read_from_each_log():
    assert crossings.solvers(["x\nUsing SPARSE 1.3 as Direct Linear Solver\n", "Using KLU as Direct Linear Solver"]) \
        == {"SPARSE 1.3", "KLU"}
    assert crossings.solvers(["Circuit: x\n"]) == {"not in the log"}


def test_log_header_read_and_missing_header_fails():
    status, commit, started, output = crossings.read_header(
        "exit 1: signoff sim x\ncommit 0123456789 clean\nstarted 2026-01-02 03:04 UTC\nbody\n")
    assert (status, commit, started, output) == ("1", "0123456789 clean", "2026-01-02 03:04 UTC", "body\n")
    with pytest.raises(ValueError):
        crossings.read_header("exit 0: signoff sim x\nbody\n")
