# wrdata reader tests

import re

import numpy as np
import pytest

from spice import run_deck

from measure import wrdata
from measure.wrdata import WrdataError


# Copied from a file written by ngspice 45 (leading blank, padded names, trailing blank).
GOOD = (
    " time            v(in)           v(out)          i(V1)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 3.00000000e-10  1.88495559e-06  5.49016192e-08 -1.83005397e-10 \n"
    " 6.00000000e-10  3.76991118e-06  1.63105781e-07 -3.60680540e-10 \n"
)


def write(folder, text, name="data.txt"):
    path = folder / name
    path.write_text(text)
    return path




def test_reads_columns(tmp_path):
    data = wrdata.read(write(tmp_path, GOOD))
    assert list(data) == ["time", "v(in)", "v(out)", "i(V1)"]
    assert data["time"] == pytest.approx([0.0, 3e-10, 6e-10])
    assert data["v(out)"][2] == pytest.approx(1.63105781e-07, rel=1e-9)
    assert data["i(V1)"][1] == pytest.approx(-1.83005397e-10, rel=1e-9)


def test_reads_ngspice_output(tmp_path):
    run_deck("wrdata_probe.spice", tmp_path)

    # check the transient against the RC step
    tran = wrdata.read(tmp_path / "probe_tran.txt")
    time, v_in, v_out, current = wrdata.need(tran, "time", "v(in)", "v(out)", "i(V1)")
    assert time[0] == 0 and time[-1] == pytest.approx(5e-9)
    assert np.all(np.diff(time) > 0)
    assert v_in[-1] == pytest.approx(1.0)
    assert v_out[-1] == pytest.approx(1 - (np.exp(-4.0) - np.exp(-5.0)), rel=1e-4)
    assert current[-1] == pytest.approx(-(v_in[-1] - v_out[-1]) / 1e3, rel=1e-6)

    # check the AC pole
    ac = wrdata.read(tmp_path / "probe_ac.txt")
    frequency = wrdata.need(ac, "frequency")
    response = wrdata.need_complex(ac, "h")
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.allclose(response, expected, rtol=1e-6, atol=1e-12)


def test_need_names_missing_vector(tmp_path):
    data = wrdata.read(write(tmp_path, GOOD))
    assert wrdata.need(data, "v(in)") is data["v(in)"]
    with pytest.raises(WrdataError, match=r"v\(missing\)"):
        wrdata.need(data, "time", "v(missing)")
    with pytest.raises(WrdataError, match="h_im"):
        wrdata.need_complex({"h_re": data["time"]}, "h")
    with pytest.raises(WrdataError):
        wrdata.need(data)


def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (" time  v(out)\n", "0 data rows"),
        (" time  v(out)\n 0 1\n", "1 data rows"),
        (" time  v(out)\n 0 1\n 1e-9 2 3\n", "3 columns"),
        (" time  v(out)  v(in)\n 0 1 2\n 1e-9 2\n", "2 columns"),
        (" time  v(out)\n 0 1\n\n 1e-9 2\n", "0 columns"),
        (" time  v(out)\n 0 1\n 1e-9 2.0x\n", "cannot parse"),
        (" time  v(out)\n 0 1\n 1e-9 nan\n", "non-finite"),
        (" time  v(out)\n 0 inf\n 1e-9 2\n", "non-finite"),
        (" 0 1\n 1e-9 2\n 2e-9 3\n", "wr_vecnames"),
        (" frequency  v(out)  v(out)\n 1 1 0\n 2 1 0\n", "repeated"),
        (" time  v(out)  time  v(in)\n 0 1 0 1\n 1 2 1 2\n", "repeated"),
    ],
    ids=[
        "empty",
        "blank",
        "header-only",
        "one-row",
        "extra-column",
        "short-row",
        "two-blocks",
        "garbled",
        "nan",
        "inf",
        "no-header",
        "complex",
        "two-scales",
    ],
)
def test_rejects_bad_file(tmp_path, text, message):
    with pytest.raises(WrdataError, match=message):
        wrdata.read(write(tmp_path, text))
