from pathlib import Path

import pytest

from gusset.char import liberty_read
from gusset.char.liberty_read import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"


def rbl_timing(path, timing_type="three_state_enable"):
    library = liberty_read.read(path)
    cell = liberty_read.cell(library, "gus_bit1r1w")
    return liberty_read.timings(liberty_read.pin(cell, "RBL"), timing_type=timing_type)[0]


def test_library_reads_back_with_its_tables():
    library = liberty_read.read(CASES / "gusset_tt.lib")
    assert library.args == ("gusset_tt",)
    assert library.get("time_unit") == "1ns"
    assert library.attributes["time_unit"].quoted
    assert library.complex("capacitive_load_unit").args == ("1", "pf")

    cell = liberty_read.cell(library, "gus_bit1r1w")
    assert cell.number("area") == 26.6112
    assert list(liberty_read.pins(cell)) == ["WWL", "RWL", "WBL", "WBL_B", "RBL", "RBL_B"]
    latch = cell.subgroups("latch")[0]
    assert latch.args == ("IQ", "IQN")
    assert latch.attribute("data_in") == "WBL"
    assert [group.get("when") for group in cell.subgroups("leakage_power")] == ["IQ", "!IQ"]

    rbl = liberty_read.pin(cell, "RBL")
    kinds = [group.get("timing_type") for group in liberty_read.timings(rbl)]
    assert kinds == ["three_state_enable", "three_state_disable", "rising_edge", "combinational"]
    assert len(liberty_read.timings(rbl, related_pin="RWL")) == 2
    edge = liberty_read.timings(rbl, related_pin="WWL", timing_type="rising_edge")
    assert [group.get("when") for group in edge] == ["RWL"]

    table = liberty_read.table(liberty_read.timings(rbl, timing_type="three_state_enable")[0], "cell_fall")
    assert table.index_1 == (0.05, 0.2)
    assert table.index_2 == (0.001, 0.005)
    assert table.values == [[0.0122, 0.1122], [0.2122, 0.3122]]
    assert table.at(1, 0) == 0.2122
    assert table.path == CASES / "gusset_tt.lib"
    assert table.where.endswith("pin(RBL)/timing()#1/cell_fall(delay_2x2)")

    setup = liberty_read.timings(liberty_read.pin(cell, "WBL"), timing_type="setup_falling")[0]
    assert liberty_read.table(setup, "rise_constraint").values[0][0] == 0.0422


def test_comments_continued_lines_and_template_indices():
    timing = rbl_timing(CASES / "small.lib")
    rise = liberty_read.table(timing, "cell_rise")
    assert rise.index_1 == (0.05, 0.1, 0.2)
    assert rise.index_2 == (0.001, 0.005)
    assert rise.values == [[0.011, 0.012], [0.021, 0.022], [0.031, 0.032]]
    fall = liberty_read.table(timing, "cell_fall")
    assert fall.index_1 == (0.04, 0.08, 0.16)
    assert fall.values[0] == [-0.5, 0.001]
    assert fall.values[1][0] == 0.025


@pytest.mark.parametrize("case, line, message", [
    ("unbalanced_brace", 5, "pin (RBL) opens inside pin (RWL) of line 4, which is not closed"),
    ("value_rows", 16, "values has 3 rows for 2 index_1 points"),
    ("value_columns", 16, "values row 2 has 1 entry for 2 index_2 points"),
    ("non_number", 16, "values row 2 entry 2 'fast' is not a number"),
    ("unterminated_string", 2, "string is not terminated on its line"),
])
def test_garbled_file_names_file_and_line(case, line, message):
    path = CASES / f"{case}.lib"
    with pytest.raises(LibertyError) as caught:
        liberty_read.table(rbl_timing(path), "cell_rise")
    assert caught.value.path == path
    assert str(caught.value).startswith(f"{path}: line {line}")
    assert message in str(caught.value)


def test_missing_file():
    path = CASES / "nokit.lib"
    with pytest.raises(LibertyError, match=f"^{path}: no such Liberty file$"):
        liberty_read.read(path)


@pytest.mark.parametrize("text, message", [
    ("library (a) { /* open", "line 1: comment /* is never closed"),
    ("library (a) { }\ncell (b) { }", "line 2: text after the library group closes: 'cell'"),
    ("library (a) {\n  area : 1\n}", "line 3, library(a): expected ';' after area : 1, found '}'"),
    ("library (a) {\n  area : 1;\n  area : 2;\n}",
     "line 3, library(a): attribute area is given twice (first on line 2)"),
    ("library (a) {\n  x : 1; \\ y\n}", "line 2: a backslash must end its line"),
    ("library (a) {\n  define (b, c\n}",
     "line 3, library(a): expected ',' or ')' in the arguments of define, found '}'"),
    ("cell (a) { }", "line 1: expected a library group, found 'cell'"),
])
def test_garbled_text(text, message):
    with pytest.raises(LibertyError) as caught:
        liberty_read.parse(text, "inline.lib")
    assert str(caught.value) == f"inline.lib: {message}"


TABLE = """library (a) {
  lu_table_template (t) { index_1 ("1, 2"); index_2 ("1, 2"); }
  cell (c) { pin (Y) { timing () { related_pin : "A"; %s } } }
}"""


@pytest.mark.parametrize("body, message", [
    ("", "no cell_rise table"),
    ('cell_rise (t) { index_1 ("1, 2"); }', "no values"),
    ('cell_rise (none) { values ("1, 2", "3, 4"); }', "no lu_table_template or power_lut_template none in the library"),
    ('cell_rise (t) { index_1 ("2, 1"); values ("1, 2", "3, 4"); }', "index_1 does not increase: 2, 1"),
    ('cell_rise (t) { values ("1, 2", "3, 4"); } cell_rise (t) { values ("1, 2", "3, 4"); }',
     "cell_rise is given 2 times"),
])
def test_table_faults(body, message):
    library = liberty_read.parse(TABLE % body, "inline.lib")
    timing = liberty_read.timings(liberty_read.pin(liberty_read.cell(library, "c"), "Y"))[0]
    with pytest.raises(LibertyError, match=message) as caught:
        liberty_read.table(timing, "cell_rise")
    assert str(caught.value).startswith("inline.lib: line ")


def test_missing_cell_and_pin():
    library = liberty_read.read(CASES / "gusset_tt.lib")
    with pytest.raises(LibertyError, match="library\\(gusset_tt\\): no cell nokit"):
        liberty_read.cell(library, "nokit")
    with pytest.raises(LibertyError, match="cell\\(gus_bit1r1w\\): no pin Q"):
        liberty_read.pin(liberty_read.cell(library, "gus_bit1r1w"), "Q")
