import pytest

from adsel.ngspice import NgspiceError, read_figures, read_measures, spice_number

LOG = """
Circuit: * source disturbance
No. of Data Rows : 3721
mux2i_2_01_a0_sharp =  1.720143e+00 at=  1.019200e-09
fall_s              =  7.154017e-11 targ=  1.173602e-09 trig=  1.102062e-09
c_pin_ff = 1.539531e+00
Note: Simulation executed from .control section
"""


# NUMBERS
@pytest.mark.parametrize("text, value", [("10p", 10e-12), ("1.5n", 1.5e-9), ("16.5592f", 16.5592e-15), ("2", 2.0),
                                         (" 3e-3 ", 3e-3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "1.5 n", "1.5x", "nan"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(NgspiceError, match="not a SPICE number"):
        spice_number(text)


# MEASURES
def test_measures_with_their_times():
    found = read_measures(LOG, ["mux2i_2_01_a0_sharp", "fall_s", "c_pin_ff"])
    assert found["mux2i_2_01_a0_sharp"] == (pytest.approx(1.720143), {"at": pytest.approx(1.0192e-9)})
    assert found["fall_s"][1] == {"targ": pytest.approx(1.173602e-9), "trig": pytest.approx(1.102062e-9)}
    assert found["c_pin_ff"] == (pytest.approx(1.539531), {})


def test_figures_alone():
    assert read_figures(LOG, ["c_pin_ff"]) == {"c_pin_ff": pytest.approx(1.539531)}


def test_a_name_that_only_begins_another_is_not_read():
    assert read_figures(LOG + "c_pin = 9.9\n", ["c_pin_ff"]) == {"c_pin_ff": pytest.approx(1.539531)}


def test_missing_figure_fails():
    with pytest.raises(NgspiceError, match="no figure c_joined_ff"):
        read_figures(LOG, ["c_pin_ff", "c_joined_ff"])


@pytest.mark.parametrize("line", ["c_pin_ff = nan", "c_pin_ff = 1.5 fF", "c_pin_ff = ", "c_pin_ff = 1.5e+0x",
                                  "c_pin_ff = 1.539531e+00,0.000000e+00"])
def test_garbled_figure_fails(line):
    with pytest.raises(NgspiceError, match="not understood"):
        read_figures(LOG.replace("c_pin_ff = 1.539531e+00", line), ["c_pin_ff"])


def test_figure_printed_twice_fails():
    with pytest.raises(NgspiceError, match="twice"):
        read_figures(LOG + "c_pin_ff = 2.0\n", ["c_pin_ff"])


def test_infinite_figure_fails():
    with pytest.raises(NgspiceError, match="not finite"):
        read_figures(LOG.replace("1.539531e+00", "1e999"), ["c_pin_ff"])


def test_error_line_fails():
    with pytest.raises(NgspiceError, match="ngspice error"):
        read_figures(LOG + "Error: no such vector e_mux2i_2_01_a0\n", ["c_pin_ff"])


def test_failed_measure_fails():
    with pytest.raises(NgspiceError, match="failed measure"):
        read_figures(LOG + " meas tran mux2i_2_01_a0_slow max e_x from=1n to=2n failed!\n", ["c_pin_ff"])
