"""Offset bisection tests."""

from pathlib import Path

import pytest

from rovmep import offset

CASES = Path(__file__).parent / "cases"
VDD = 1.2
HIGH = "1.2"
LOW = "1.68294E-07"


def bisection_output(threshold_above, threshold_below=None, figures=True):
    """ngspice output of a comparator that fires above the given thresholds (volts)."""
    if threshold_below is None:
        threshold_below = threshold_above
    lines = ["Circuit: * Comparator offset by bisection"]
    for approach, threshold in (("above", threshold_above), ("below", threshold_below)):
        low, high = -offset.RANGE_V, offset.RANGE_V
        precondition = HIGH if approach == "above" else LOW
        for index in range(offset.STEPS):
            middle = 0.5 * (low + high)
            fire = middle > threshold
            lines.append(f"trial {approach} {index} {middle:.9g} {precondition} {HIGH if fire else LOW}")
            if fire:
                high = middle
            else:
                low = middle
    if figures:
        lines += ["decision_ns = 11.4", "power_nw = 172.3", "kickback_fc = -0.092"]
    return "\n".join(lines) + "\n"


def test_known_answer_from_case():
    # recorded case of a comparator whose threshold is +3.1 mV
    figures = offset.evaluate((CASES / "offset_plus3mv.log").read_text(), VDD)
    resolution = 2 * offset.RANGE_V / 2 ** offset.STEPS * 1e3
    assert figures["offset_mv"] == pytest.approx(3.1, abs=resolution)
    assert figures["hysteresis_mv"] == pytest.approx(0.0, abs=resolution)


def test_negative_offset_keeps_its_sign():
    figures = offset.evaluate(bisection_output(-0.0073), VDD)
    assert figures["offset_mv"] == pytest.approx(-7.3, abs=0.07)


def test_approaches_average_and_hysteresis_sign():
    figures = offset.evaluate(bisection_output(0.002, 0.001), VDD)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.07)
    assert figures["hysteresis_mv"] == pytest.approx(1.0, abs=0.07)
    swapped = offset.evaluate(bisection_output(0.001, 0.002), VDD)
    assert swapped["hysteresis_mv"] == pytest.approx(-1.0, abs=0.07)


def test_kickback_in_millivolts_on_one_picofarad():
    figures = offset.evaluate(bisection_output(0.0), VDD)
    assert figures["kickback_mv"] == pytest.approx(-0.092)
    assert figures["decision_ns"] == pytest.approx(11.4)
    assert figures["power_nw"] == pytest.approx(172.3)


def test_offset_outside_the_bracket_fails():
    with pytest.raises(offset.OffsetError, match="outside"):
        offset.evaluate(bisection_output(0.05), VDD)


def test_missing_trial_fails():
    text = bisection_output(0.001)
    lines = [line for line in text.splitlines() if not line.startswith("trial below 7 ")]
    with pytest.raises(offset.OffsetError, match="expected"):
        offset.evaluate("\n".join(lines), VDD)


def test_garbled_number_fails():
    text = bisection_output(0.001).replace("trial above 3 ", "trial above 3 0.0x5 ", 1)
    with pytest.raises(offset.OffsetError):
        offset.evaluate(text, VDD)


def test_mid_rail_decision_fails():
    text = bisection_output(0.001)
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("trial above 5 "))
    fields = lines[index].split()
    fields[-1] = "0.61"
    lines[index] = " ".join(fields)
    with pytest.raises(offset.OffsetError, match="logic level"):
        offset.evaluate("\n".join(lines), VDD)


def test_step_off_the_bisection_fails():
    text = bisection_output(0.001)
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("trial below 4 "))
    fields = lines[index].split()
    fields[3] = "0.0123"
    lines[index] = " ".join(fields)
    with pytest.raises(offset.OffsetError, match="bisection expects"):
        offset.evaluate("\n".join(lines), VDD)


def test_missing_figures_fail():
    with pytest.raises(offset.OffsetError, match="missing"):
        offset.evaluate(bisection_output(0.001, figures=False), VDD)


def test_main_exits_nonzero_on_failed_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    monkeypatch.setattr(offset, "run", lambda directory, vcm, vdd: "Error: timestep too small\n")
    assert offset.main() != 0
    captured = capsys.readouterr()
    assert "offset_mv" not in captured.out
    assert "0.51 V" in captured.err


def test_main_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert offset.main() != 0
