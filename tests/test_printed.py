"""Tests of meas/printed.py: figures read back from a run folder's logs."""
import pytest

from meas.printed import PrintedError, figure, parse_figures, read_printed


def _run(tmp_path, **logs):
    d = tmp_path / "spec" / "psrr" / "typical"
    d.mkdir(parents=True)
    for name, text in logs.items():
        (d / f"{name}.log").write_text(text)
    return tmp_path / "spec"


def test_known_figures(tmp_path):
    spec = _run(tmp_path, run="Doing analysis at TEMP = 27.000000\n"
                              "psrr_dc_db = 88.5\n"
                              "vmax                =  3.1e-01 at=  2.3e-06\n"
                              "cmrr_dc_db          =  -7.25e+01\n",
                post="settle_01_us = 0.42\n")
    figs = read_printed(spec / "psrr" / "typical")
    assert figs == {"psrr_dc_db": 88.5, "cmrr_dc_db": -72.5, "settle_01_us": 0.42}
    assert figure(spec, "psrr", "typical", "cmrr_dc_db") == -72.5


def test_last_value_wins(tmp_path):
    spec = _run(tmp_path, run="a_db = 1\na_db = 2\n")
    assert figure(spec, "psrr", "typical", "a_db") == 2.0


def test_missing_folder_figure_or_garbled(tmp_path):
    with pytest.raises(PrintedError):
        read_printed(tmp_path / "nothing")
    spec = _run(tmp_path, run="a_db = 1\nb_db = 1.2.3\n")
    with pytest.raises(PrintedError):
        read_printed(spec / "psrr" / "typical")
    spec2 = tmp_path / "other"
    (spec2 / "psrr" / "typical").mkdir(parents=True)
    (spec2 / "psrr" / "typical" / "run.log").write_text("a_db = 1\n")
    with pytest.raises(PrintedError):
        figure(spec2, "psrr", "typical", "b_db")


def test_figure_lines_accepted_and_refused():
    """One pattern for the benches' logs and the model's decks: any case, any
    spaces around '=', one value; no brackets, dots, leading digit or second value."""
    text = "\n".join([
        "gain_db = 96.4",
        "Gm4=2e-3",
        "  _x   =   -1.5e+00  ",
        "v(out) = 0.3",
        "xdut.x = 0.4",
        "2nd = 1",
        "vmax = 3.1e-01 at= 2.3e-06",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "empty =",
    ])
    assert parse_figures(text) == {"gain_db": 96.4, "Gm4": 2e-3, "_x": -1.5}
    with pytest.raises(PrintedError, match="unreadable"):
        parse_figures("a = 1\nb = 1e-3V\n")
