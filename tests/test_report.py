"""Figure lines as signoff reads them."""

import pytest

from isacarry import MeasurementError
from isacarry.report import figure, note


@pytest.mark.parametrize("value, text", [
    (0.123456789, "0.123457"),
    (-4.5, "-4.5"),
    (1.234567e-5, "1.23457e-05"),
    (20, "20"),
])
def test_six_significant_digits(capsys, value, text):
    figure("settle_ns", value)
    assert capsys.readouterr().out == f"settle_ns = {text}\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_no_figure_for_nan_or_infinity(capsys, value):
    with pytest.raises(MeasurementError):
        figure("glitch_fc", value)
    assert capsys.readouterr().out == ""


def test_bad_name_fails():
    with pytest.raises(MeasurementError):
        figure("settle ns", 1.0)


def test_plain_line_cannot_pass_for_a_figure(capsys):
    note("# worst boundary 511 to 512")
    assert capsys.readouterr().out == "# worst boundary 511 to 512\n"
    with pytest.raises(MeasurementError):
        note("code = 15")
