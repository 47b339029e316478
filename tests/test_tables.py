import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATION = "tests/cases/tables/small.toml"

spec = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

ROWS = [
    ("S31 at 24.125 GHz", ["s31"], 1, True),
    ("S31, worst of 2 mismatch samples", ["s31_mismatch"], 1, True),
    ("Q1 conduction angle", ["class_ab"], 0, False),
    ("DC power", ["pdc"], 1, True),
]


@pytest.fixture
def folder(cases):
    return cases / "tables"


@pytest.fixture
def documents(folder, tmp_path):
    readme, datasheet = tmp_path / "README.md", tmp_path / "datasheet.rst"
    shutil.copy(folder / "readme.md", readme)
    shutil.copy(folder / "datasheet.rst", datasheet)
    return readme, datasheet


def write(folder, values, documents):
    tables.write(values, CONFIGURATION, folder / "records", *documents, rows=ROWS)


def test_rows_from_a_known_run(folder):
    configuration = tables.read_configuration(CONFIGURATION)
    lines = tables.result_rows(configuration, tables.read_values(folder / "run" / "values.csv"), False, ROWS)
    assert lines == [
        ["S31 at 24.125 GHz (unmet)", "≤ -25 dB", "-30.0 dB", "-24.5 dB (slow_hot)"],
        ["S31, worst of 2 mismatch samples", "≤ -20 dB", "-24.8 dB", "-21.1 dB (slow_hot)"],
        ["Q1 conduction angle (own row)", "200 to 280°", "227°", "227° (tt) to 244° (slow_hot)"],
        ["DC power", "≤ 70 mW", "37.8 mW", "(typical only)"],
    ]


def test_documents_are_written_between_their_markers(folder, documents):
    write(folder, folder / "run" / "values.csv", documents)
    readme, datasheet = (path.read_text() for path in documents)
    assert readme.startswith("# results\n\n<!-- begin generated results -->\n\nWritten by `make tables`")
    assert "| S31 at 24.125 GHz (unmet) | ≤ -25 dB | -30.0 dB | -24.5 dB (slow_hot) |" in readme
    assert "typed table" not in readme and readme.endswith("<!-- end generated results -->\n\nafter\n")
    assert "Q1 conduction angle" not in datasheet
    assert "DC power                         ≤ 70 mW  37.8 mW  (typical only)" in datasheet
    assert "slow_hot -35.11 dB -35.11 dB  3.71 dB   3.71 dB    6.92 dB   6.92 dB    7.61 dB  6.29 dB" in datasheet
    assert "tt       -30.0 dB    +0.4 to +2.0 dB 165°, +1.97 / +1.97 dB" in datasheet
    assert "slow_hot -10.5 dBm     -9.6 dBm     -1.7 dBm       +1.1 dBm     -9.51 / -9.59 dBm" in datasheet
    assert "coils alone, 2 %                                         -19.1 dB -32.1 dB 4.0 dB" in datasheet
    assert datasheet.count("Written by ``make tables``") == 5


@pytest.mark.parametrize("values, message", [
    ("missing_corner.csv", "row s31 has no figure at slow_hot"),
    ("missing_sample.csv", "row s31_mismatch has 1 samples at slow_hot, not 2"),
    ("not_a_number.csv", "pdc at tt is nan"),
    ("unparsed.csv", "pdc at tt is '37.8mW', not a number"),
    ("no_such_file.csv", "is missing"),
])
def test_a_broken_run_writes_nothing(folder, documents, values, message):
    before = [path.read_text() for path in documents]
    with pytest.raises(tables.Missing, match=message):
        write(folder, folder / values, documents)
    assert [path.read_text() for path in documents] == before


def test_a_row_absent_from_the_run_fails(folder, documents):
    rows = [*ROWS, ("Least DC HBT Vce", ["vce_min"], 2, False)]
    with pytest.raises(tables.Missing, match="row vce_min is not in the configuration"):
        tables.write(folder / "run" / "values.csv", CONFIGURATION, folder / "records", *documents, rows=rows)


def test_a_missing_record_corner_fails(folder, documents, tmp_path):
    records = tmp_path / "records"
    shutil.copytree(folder / "records", records)
    text = (records / "model_two_tone.txt").read_text().splitlines()
    (records / "model_two_tone.txt").write_text("\n".join(line for line in text if " slow_hot:" not in line) + "\n")
    with pytest.raises(tables.Missing, match="no model_two_tone line at slow_hot"):
        tables.write(folder / "run" / "values.csv", CONFIGURATION, records, *documents, rows=ROWS)


def test_missing_markers_fail(folder, documents):
    documents[0].write_text("# results\n\ntyped table\n")
    with pytest.raises(tables.Missing, match="markers of the results table"):
        write(folder, folder / "run" / "values.csv", documents)


def test_a_row_on_no_line_fails(folder, documents):
    with pytest.raises(tables.Missing, match="row pdc of the configuration is on no line"):
        tables.write(folder / "run" / "values.csv", CONFIGURATION, folder / "records", *documents, rows=ROWS[:-1])
