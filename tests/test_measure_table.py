from pathlib import Path

import pytest

from lna_measure import MeasureError
from lna_measure.noise import read_noise
from lna_measure.selftest import read_selftest
from lna_measure.sparam import read_sparam

CASES = Path(__file__).parent / "cases" / "measure"
READERS = [
    (read_sparam, CASES / "sparam_pad" / "sparam.txt"),
    (read_noise, CASES / "noise_match" / "noise.txt"),
    (read_selftest, CASES / "selftest_step" / "selftest.txt"),
]
IDS = ["sparam", "noise", "selftest"]


def lines_of(case):
    return case.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_committed_case_reads(reader, case):
    assert reader(case) is not None


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_missing_file(reader, case, tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        reader(tmp_path / case.name)


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_directory_instead_of_file(reader, case, tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        reader(tmp_path)


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(reader, case, text, tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="empty"):
        reader(path)


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_binary_file(reader, case, tmp_path):
    path = tmp_path / "table.txt"
    path.write_bytes(b"\xff\xfe\x00\x81garbage")
    with pytest.raises(MeasureError, match="cannot read"):
        reader(path)


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_header_only(reader, case, tmp_path):
    with pytest.raises(MeasureError, match="no data rows"):
        reader(write(tmp_path, lines_of(case)[:1]))


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_header_missing(reader, case, tmp_path):
    with pytest.raises(MeasureError, match="header"):
        reader(write(tmp_path, lines_of(case)[1:]))


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_columns_swapped_in_header(reader, case, tmp_path):
    lines = lines_of(case)
    names = lines[0].split()
    names[1], names[-1] = names[-1], names[1]
    with pytest.raises(MeasureError, match="header"):
        reader(write(tmp_path, [" ".join(names)] + lines[1:]))


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
@pytest.mark.parametrize("change", ["drop", "add"])
def test_wrong_column_count(reader, case, change, tmp_path):
    lines = lines_of(case)
    fields = lines[3].split()
    fields = fields[:-1] if change == "drop" else fields + ["1.0"]
    lines[3] = " ".join(fields)
    with pytest.raises(MeasureError, match="line 4 has"):
        reader(write(tmp_path, lines))


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_extra_column_on_every_row(reader, case, tmp_path):
    lines = lines_of(case)
    lines[1:] = [line + " 1.0" for line in lines[1:]]
    with pytest.raises(MeasureError, match="line 2 has"):
        reader(write(tmp_path, lines))


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_truncated_last_row(reader, case, tmp_path):
    text = case.read_text().rstrip("\n")
    path = tmp_path / "table.txt"
    path.write_text(text[:-20])
    with pytest.raises(MeasureError, match="columns|not numeric"):
        reader(path)


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
@pytest.mark.parametrize("text, message", [("abc", "not numeric"), ("1.0e-3x", "not numeric"),
                                           ("nan", "nan or inf"), ("-inf", "nan or inf")])
def test_bad_value(reader, case, text, message, tmp_path):
    lines = lines_of(case)
    lines[2] = replace_field(lines[2], 1, text)
    with pytest.raises(MeasureError, match=f"line 3 (is|holds) {message}"):
        reader(write(tmp_path, lines))


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_scale_not_increasing(reader, case, tmp_path):
    lines = lines_of(case)
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(MeasureError, match="does not increase at line 4"):
        reader(write(tmp_path, lines))


@pytest.mark.parametrize("reader, case", READERS, ids=IDS)
def test_scale_repeated(reader, case, tmp_path):
    lines = lines_of(case)
    lines[3] = replace_field(lines[3], 0, lines[2].split()[0])
    with pytest.raises(MeasureError, match="does not increase at line 4"):
        reader(write(tmp_path, lines))
