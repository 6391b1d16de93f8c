"""Offset bisection tests."""

import re
from pathlib import Path

import pytest

from rovmep import offset

CASES = Path(__file__).parent / "cases"
VDD = 1.2
HIGH = "1.2"
LOW = "1.42192E-07"
RESOLUTION_MV = (offset.HIGH_V - offset.LOW_V) / 2 ** offset.STEPS * 1e3


def decisions_of(above, below, shift=0.0, steps=offset.STEPS):
    """Decisions of a model comparator, scheduled as the deck schedules them.

    The comparator fires above the threshold of the approach that its decision before
    sets (above after a fire, below after a hold). The sampled input is the set input
    plus shift. Thresholds and shift are in volts.
    """
    brackets = {"above": [offset.LOW_V, offset.HIGH_V], "below": [offset.LOW_V, offset.HIGH_V]}
    counts = {"above": 0, "below": 0}
    rows = []
    kind, level, fired = "fire", offset.HIGH_V, True
    for _ in range(offset.MAX_DECISIONS):
        sampled = level + shift
        if kind == "fire":
            fired = True
        elif kind == "hold":
            fired = False
        else:
            fired = sampled > (above if fired else below)
        rows.append((kind, level, sampled, fired))
        if kind in brackets:
            brackets[kind][0 if not fired else 1] = level
            counts[kind] += 1
        if kind == "overdrive":
            break
        above_open = counts["above"] < steps
        below_open = counts["below"] < steps
        if above_open and fired:
            kind = "above"
        elif below_open and not fired:
            kind = "below"
        elif above_open:
            kind = "fire"
        elif below_open:
            kind = "hold"
        else:
            kind = "overdrive" if fired else "fire"
        if kind in brackets:
            level = sum(brackets[kind]) / 2
        elif kind == "overdrive":
            level = (sum(brackets["above"]) + sum(brackets["below"])) / 4 + offset.OVERDRIVE_V
        else:
            level = offset.HIGH_V if kind == "fire" else offset.LOW_V
    return rows


def run_output(above, below=None, shift=0.0, figures=True):
    """ngspice output of a run with the model comparator (thresholds in volts)."""
    if below is None:
        below = above
    lines = ["Circuit: * comparator offset by bisection", "reference_pf = 2.07849",
             "reference_mv = 519.715"]
    for index, (kind, level, sampled, fired) in enumerate(decisions_of(above, below, shift)):
        lines.append("sampled_reference   =  5.197150e-01")
        lines.append(f"decision {index} {kind} {level:.9g} {sampled:.9g} {HIGH if fired else LOW}")
    if figures:
        lines += ["decision_ns = 13.68", "power_nw = 182.56", "kickback_fc = 1.6",
                  "reference_droop_mv = -0.688606"]
    return "\n".join(lines) + "\n"


def replace_field(text, prefix, field, value):
    """Set one field of the first decision line that starts with prefix."""
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    fields = lines[index].split()
    fields[field] = value
    lines[index] = " ".join(fields)
    return "\n".join(lines) + "\n"


def first_line(text, kind):
    return next(line for line in text.splitlines() if line.startswith("decision ") and line.split()[2] == kind)


def with_field(text, kind, field, value):
    """Set one field of the first decision line of the given kind."""
    line = first_line(text, kind)
    fields = line.split()
    fields[field] = value
    return text.replace(line, " ".join(fields), 1)


def test_known_answer_from_case():
    print("case offset_plus3mv.log, threshold +3.1 mV both ways, recorded with ten steps")
    figures = offset.evaluate((CASES / "offset_plus3mv.log").read_text(), VDD, steps=10)
    assert figures["offset_mv"] == pytest.approx(3.1, abs=RESOLUTION_MV)
    assert figures["hysteresis_mv"] == pytest.approx(0.0, abs=RESOLUTION_MV)


def test_recorded_run_of_the_deck():
    print("case offset_dac_typical.log, typical 0.51 V sample 1, recorded with ten steps")
    figures = offset.evaluate((CASES / "offset_dac_typical.log").read_text(), VDD, steps=10)
    assert figures["offset_mv"] == pytest.approx(0.2998, abs=0.0001)
    assert figures["decisions"] == 27
    assert figures["kickback_mv"] == pytest.approx(figures["kickback_fc"] / figures["reference_pf"])


def test_negative_offset_keeps_its_sign():
    figures = offset.evaluate(run_output(-0.0073), VDD)
    assert figures["offset_mv"] == pytest.approx(-7.3, abs=RESOLUTION_MV)


def test_approaches_average_and_hysteresis_sign():
    figures = offset.evaluate(run_output(0.002, 0.001), VDD)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=RESOLUTION_MV)
    assert figures["hysteresis_mv"] == pytest.approx(1.0, abs=RESOLUTION_MV)
    swapped = offset.evaluate(run_output(0.001, 0.002), VDD)
    assert swapped["offset_mv"] == pytest.approx(1.5, abs=RESOLUTION_MV)
    assert swapped["hysteresis_mv"] == pytest.approx(-1.0, abs=RESOLUTION_MV)


def test_threshold_taken_at_the_sampled_input():
    # the comparator sees 0.4 mV less than was set, so the set level trips 0.4 mV higher
    figures = offset.evaluate(run_output(0.002, shift=-0.0004), VDD)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=RESOLUTION_MV)
    assert figures["input_error_mv"] == pytest.approx(0.4, abs=1e-6)


def test_every_trial_follows_a_decision_of_its_polarity():
    rows = decisions_of(0.0031, 0.0031)
    for before, (kind, _, _, _) in zip(rows, rows[1:]):
        if kind in ("above", "overdrive"):
            assert before[3]
        if kind == "below":
            assert not before[3]
    assert rows[0][0] == "fire"
    assert len(rows) < 2 * offset.STEPS + 10


def test_kickback_in_millivolts_on_the_reference_capacitance():
    figures = offset.evaluate(run_output(0.0), VDD)
    assert figures["kickback_mv"] == pytest.approx(1.6 / 2.07849)
    assert figures["decision_ns"] == pytest.approx(13.68)
    assert figures["power_nw"] == pytest.approx(182.56)


def test_offset_outside_the_bracket_fails():
    with pytest.raises(offset.OffsetError, match="outside"):
        offset.evaluate(run_output(0.05), VDD)


def test_missing_decision_fails():
    text = run_output(0.001)
    lines = [line for line in text.splitlines() if not line.startswith("decision 7 ")]
    with pytest.raises(offset.OffsetError, match="out of order"):
        offset.evaluate("\n".join(lines), VDD)


def test_garbled_number_fails():
    text = run_output(0.001).replace("decision 3 ", "decision 3 0.0x5 ", 1)
    with pytest.raises(offset.OffsetError):
        offset.evaluate(text, VDD)


def test_garbled_kind_fails():
    text = replace_field(run_output(0.001), "decision 4 ", 2, "abve")
    with pytest.raises(offset.OffsetError, match="unknown kind"):
        offset.evaluate(text, VDD)


def test_mid_rail_decision_fails():
    text = replace_field(run_output(0.001), "decision 5 ", -1, "0.61")
    with pytest.raises(offset.OffsetError, match="logic level"):
        offset.evaluate(text, VDD)


def test_step_off_the_bisection_fails():
    text = with_field(run_output(0.001), "below", 3, "0.0123")
    with pytest.raises(offset.OffsetError, match="bisection expects"):
        offset.evaluate(text, VDD)


def test_forced_precondition_that_failed_fails():
    text = with_field(run_output(0.001), "fire", -1, LOW)
    with pytest.raises(offset.OffsetError, match="precondition"):
        offset.evaluate(text, VDD)


def test_trial_after_the_wrong_decision_fails():
    text = run_output(0.001)
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("decision ") and line.split()[2] == "above")
    before = next(i for i in range(index - 1, -1, -1) if lines[i].startswith("decision "))
    fields = lines[before].split()
    fields[-1] = LOW
    lines[before] = " ".join(fields)
    with pytest.raises(offset.OffsetError, match="precondition"):
        offset.evaluate("\n".join(lines), VDD)


def test_missing_overdrive_fails():
    text = run_output(0.001)
    lines = [line for line in text.splitlines() if "overdrive" not in line]
    with pytest.raises(offset.OffsetError, match="overdrive"):
        offset.evaluate("\n".join(lines), VDD)


def test_overdrive_at_the_wrong_level_fails():
    text = with_field(run_output(0.001), "overdrive", 3, "0.0045")
    with pytest.raises(offset.OffsetError, match="overdrive input"):
        offset.evaluate(text, VDD)


def test_missing_figures_fail():
    with pytest.raises(offset.OffsetError, match="missing"):
        offset.evaluate(run_output(0.001, figures=False), VDD)


def test_empty_output_fails():
    with pytest.raises(offset.OffsetError, match="no decisions"):
        offset.evaluate("Circuit: * comparator offset by bisection\n", VDD)


@pytest.mark.parametrize("vcm, code", [(0.44, 0), (0.51, 4), (0.58, 7), (0.469, 1), (0.43, 0)])
def test_nearest_code(vcm, code):
    assert offset.nearest_code(vcm) == code


@pytest.mark.parametrize("vcm", [0.42, 0.6, -0.5])
def test_common_mode_outside_the_dac_fails(vcm):
    with pytest.raises(offset.OffsetError, match="outside the DAC range"):
        offset.nearest_code(vcm)


def test_deck_uses_the_dac_at_the_nearest_code():
    text = offset.deck("header.spice", "cells.spice", 0.58, 1.2)
    assert "xdac vref06 code0 code1 code2 reference vdd_pin 0 dac" in text
    assert "vcode0 code0_source 0 1.2" in text
    assert "vcode2 code2_source 0 1.2" in text
    assert len(re.findall(r"^tran ", text, re.M)) == 1
    assert text.index("xdut ") < min(text.index("xdac "), text.index("xclock "))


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
