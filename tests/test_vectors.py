"""Tests of the vector reader."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, read_vectors

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_named_vectors():
    vectors = read_vectors(CASES / "vectors_good.txt", ["v(vout)", "i(vload)"])
    assert sorted(vectors) == ["i(vload)", "time", "v(vout)"]
    np.testing.assert_array_equal(vectors["time"], [0.0, 1e-9, 2.5e-9, 4e-9])
    np.testing.assert_array_equal(vectors["v(vout)"], [1.0, 0.999, 0.995, 0.997])
    np.testing.assert_array_equal(vectors["i(vload)"], [5e-4, 5e-4, 20e-3, 20e-3])


def test_reads_subset_in_any_case():
    vectors = read_vectors(CASES / "vectors_good.txt", ["I(VLOAD)"])
    assert sorted(vectors) == ["I(VLOAD)", "time"]
    np.testing.assert_array_equal(vectors["I(VLOAD)"], [5e-4, 5e-4, 20e-3, 20e-3])


@pytest.mark.parametrize(
    "case, message",
    [
        ("vectors_absent.txt", "cannot read"),
        ("vectors_empty.txt", "empty"),
        ("vectors_header_only.txt", "data rows"),
        ("vectors_truncated.txt", "truncated"),
        ("vectors_non_numeric.txt", "not a number"),
        ("vectors_short_row.txt", "fields"),
        ("vectors_long_row.txt", "fields"),
        ("vectors_time_repeated.txt", "strictly increase"),
        ("vectors_time_backwards.txt", "strictly increase"),
        ("vectors_nan.txt", "not finite"),
        ("vectors_inf.txt", "not finite"),
        ("vectors_overflow.txt", "overflows"),
        ("vectors_no_header.txt", "header"),
        ("vectors_pairs.txt", "twice"),
        ("vectors_blank_line.txt", "fields"),
    ],
)
def test_rejects_bad_file(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_vectors(CASES / case, ["v(vout)", "i(vload)"])


def test_rejects_missing_name():
    with pytest.raises(MeasurementError, match="no vector v\\(vfb\\)"):
        read_vectors(CASES / "vectors_good.txt", ["v(vout)", "v(vfb)"])


def test_rejects_binary_file(tmp_path):
    path = tmp_path / "vectors.raw"
    path.write_bytes(b"time v(vout)\n\xff\xfe\x00\x01\n")
    with pytest.raises(MeasurementError, match="not an ngspice text file"):
        read_vectors(path, ["v(vout)"])


def test_reads_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the file format"
    shutil.copy(CASES / "wrdata_rc.sp", tmp_path)

    # run the RC step and read it back
    subprocess.run(
        [ngspice, "-b", "wrdata_rc.sp"], cwd=tmp_path, check=True, capture_output=True
    )
    vectors = read_vectors(tmp_path / "vectors.txt", ["v(out)", "i(vin)"])
    time = vectors["time"]
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(10e-9)

    # compare with the exponential, tau = 1 ns
    after = time > 1.5e-9
    expected = 1.0 - np.exp(-(time[after] - 1.0005e-9) / 1e-9)
    np.testing.assert_allclose(vectors["v(out)"][after], expected, atol=2e-3)
    np.testing.assert_allclose(
        vectors["i(vin)"][after], -(1.0 - vectors["v(out)"][after]) / 1e3, atol=1e-7
    )
