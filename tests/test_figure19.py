import os

import pytest

from prairie.measure import monotonic

FIXTURE = os.path.join(os.path.dirname(__file__), "fixtures", "mazraani_figure19.tsv")


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    names = [name.strip("$").replace("_", "") for name in lines[0]]
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError("%s: row %r has %d fields, header has %d" % (path, fields, len(fields), len(names)))
        rows.append(dict(zip(names, map(float, fields))))
    if not rows:
        raise ValueError("%s: no rows" % path)
    return rows


def by_code(rows, high, low, column):
    codes = {int(row[high]) * 2 + int(row[low]): row[column] for row in rows}
    assert sorted(codes) == [0, 1, 2, 3], codes
    return [codes[code] for code in range(4)]


# DECODER COLUMNS
def test_w1_of_decoder_da_is_not_monotonic():
    widths = by_code(read_table(FIXTURE), "DA1", "DA0", "W1")
    assert widths == [20.34, 22.75, 15.38, 17.86]
    assert not monotonic(widths, "W1")


@pytest.mark.parametrize("high, low, column", [("DB1", "DB0", "W2"), ("DC1", "DC0", "D2")])
def test_w2_and_d2_are_monotonic(high, low, column):
    assert monotonic(by_code(read_table(FIXTURE), high, low, column), column)


# GARBLED COPY
@pytest.mark.parametrize("row", ["0\t1\t22.75\t0\t1\tsix\t0\t1\t13.00", "0\t1\t22.75\t0\t1\t6.00\t0\t1"])
def test_garbled_copy_fails(tmp_path, row):
    with open(FIXTURE) as handle:
        lines = handle.read().splitlines()
    lines[lines.index("0\t1\t22.75\t0\t1\t6.00\t0\t1\t13.00")] = row
    garbled = tmp_path / "figure19.tsv"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_table(garbled)
