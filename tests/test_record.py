import numpy as np
import pytest

from imacal import record

NAMES = " time            v(out)          v(take)         v(stoptime)    \n"


def rows(times, stop=4e-6):
    return "".join(f" {t:.12e}  {1.5 + t * 1e5:.12e}  {0.0:.12e}  {stop:.12e} \n" for t in times)


def write(tmp_path, text, name="record.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# KNOWN RECORD
def test_columns_by_name(tmp_path):
    times = [0.0, 1e-9, 3e-9, 4e-6]
    data = record.read(write(tmp_path, NAMES + rows(times)), ["v(out)", "V(TAKE)"])
    assert data.names == ("time", "v(out)", "v(take)", "v(stoptime)")
    assert data.time == pytest.approx(times)
    assert data["v(out)"] == pytest.approx([1.5 + t * 1e5 for t in times])
    assert data.stop_time == 4e-6
    assert len(data) == 4
    assert "v(take)" in data and "v(in)" not in data


def test_uneven_raw_steps_are_kept(tmp_path):
    times = np.cumsum([0, 1e-12, 5e-9, 2e-15, 4e-6 - 1e-12 - 5e-9 - 2e-15])
    data = record.read(write(tmp_path, NAMES + rows(times)))
    assert data.time == pytest.approx(times, abs=0, rel=1e-11)


def test_record_past_its_stop_time_is_read(tmp_path):
    data = record.read(write(tmp_path, NAMES + rows([0, 2e-6, 4.0001e-6])))
    assert data.time[-1] > data.stop_time


# REFUSED RECORDS
def test_missing_file(tmp_path):
    with pytest.raises(record.RecordError, match="cannot read"):
        record.read(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    with pytest.raises(record.RecordError, match=r"v\(xcore\.b0\)"):
        record.read(write(tmp_path, NAMES + rows([0, 4e-6])), ["v(out)", "v(xcore.b0)"])
    data = record.read(write(tmp_path, NAMES + rows([0, 4e-6])))
    with pytest.raises(record.RecordError, match="no column"):
        data["v(in)"]


def test_missing_stop_column(tmp_path):
    text = " time v(out)\n 0 1.5\n 4e-6 1.5\n"
    with pytest.raises(record.RecordError, match="stoptime"):
        record.read(write(tmp_path, text))


@pytest.mark.parametrize("last", [3.9e-6, 3.99999e-6])
def test_record_short_of_its_stop_time(tmp_path, last):
    with pytest.raises(record.RecordError, match="short of its stop time"):
        record.read(write(tmp_path, NAMES + rows([0, 1e-6, last])))


def test_stop_time_at_the_printed_precision_is_reached(tmp_path):
    # ngspice prints the last point with the digits of the stop column
    record.read(write(tmp_path, NAMES + rows([0, 1e-6, 4e-6 * (1 - 1e-9)])))


@pytest.mark.parametrize("times", [[0, 2e-6, 2e-6, 4e-6], [0, 2e-6, 1e-6, 4e-6]])
def test_time_that_does_not_rise(tmp_path, times):
    with pytest.raises(record.RecordError, match="does not rise at point 2"):
        record.read(write(tmp_path, NAMES + rows(times)))


def test_stop_column_off_in_its_last_digits_reads(tmp_path):
    text = NAMES + rows([0, 1e-6]) + rows([4e-6], stop=4e-6 * (1 - 1e-12))
    assert record.read(write(tmp_path, text)).time[-1] == 4e-6


def test_varying_stop_column(tmp_path):
    text = NAMES + rows([0, 1e-6]) + rows([4e-6], stop=5e-6)
    with pytest.raises(record.RecordError, match="one positive stop time"):
        record.read(write(tmp_path, text))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (rows([0, 4e-6]), "name the columns"),
    (NAMES, "no table"),
    (NAMES + rows([0]), "1 time points"),
    (NAMES + rows([0, 1e-6]).replace("1.500", "1.5x0", 1) + rows([4e-6]), "line 2: not a number"),
    (NAMES + rows([0]) + " 1e-6 1.5 0\n" + rows([4e-6]), "line 3: 3 values for 4 columns"),
    (NAMES + rows([0, 1e-6]).replace("1.500000000000e+00", "nan", 1) + rows([4e-6]), "line 2: a value is not finite"),
    (NAMES + rows([0, 1e-6]).replace("1.500000000000e+00", "inf", 1) + rows([4e-6]), "not finite"),
    (" time v(out) v(out) v(stoptime)\n 0 1 1 1\n 1 1 1 1\n", "repeats"),
])
def test_garbled_record(tmp_path, text, message):
    with pytest.raises(record.RecordError, match=message):
        record.read(write(tmp_path, text))
