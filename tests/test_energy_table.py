"""Pulse-energy scale table tests."""

import math
import shutil
import subprocess
import sys

import pytest

from rovmep import energy_table
from rovmep.waves import MeasureError

# Energy of code 7 at each low-side code, and the step below each code
TOP_ENERGY = 60.0
STEPS = {0: 0.004, 1: 0.008, 2: 0.015, 3: 0.022}


def falling(top, step):
    """Eight energies, each code's the one above times 1 + step."""
    return [top * (1 + step) ** (energy_table.CODES - 1 - code) for code in range(energy_table.CODES)]


def operating_point(ls_code, logic=1.2):
    """One initial solution as ngspice prints it, with the low-side pins of the code."""
    rows = [("vin_src", 1.5), ("logic", logic)]
    rows += [(f"ls{bit}", logic if ls_code >> bit & 1 else 6.2769e-08) for bit in range(3)]
    table = "\n".join(f"{name:<30}{value:>15g}" for name, value in rows)
    return f"Initial Transient Solution\n--------------------------\n\nNode    Voltage\n----    -------\n{table}\n\n"


def write_run(out, vin, ls_code, energies, points=energy_table.CODES):
    """A run folder of the epulse bench as signoff leaves it."""
    folder = out / "spec" / "epulse" / f"typical_vin_{vin:g}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt\n.param vdd=1.2\n.param vin={vin:g}\nvvin vin_src 0 {{vin}}\n")
    (folder / "run.log").write_text("Circuit: * run at tt\n\n" + operating_point(ls_code) * points)
    lines = [f"[rovmep] code {code}" for code in range(energy_table.CODES)]
    lines += [f"e{440 + 20 * code}_pj = {energy:.6g}" for code, energy in enumerate(energies)]
    (folder / "post.log").write_text("\n".join(lines + ["step_pct = 2.2"]) + "\n")
    return folder


@pytest.fixture
def runs(tmp_path):
    for ls_code, vin in energy_table.VINS.items():
        write_run(tmp_path, vin, ls_code, falling(TOP_ENERGY, STEPS[ls_code]))
    return tmp_path


def folder_of(out, vin):
    return out / "spec" / "epulse" / f"typical_vin_{vin:g}"


def test_known_step_gives_known_skips():
    # 2.2 % a code: code 6 drops 1024 (1 - 1/1.022) = 22.04 edges, code 0 drops 144.7
    assert energy_table.skips(falling(60.0, 0.022)) == [145, 125, 106, 85, 65, 44, 22, 0]


def test_half_step_gives_half_skips():
    assert energy_table.skips(falling(60.0, 0.011)) == [75, 65, 55, 44, 33, 22, 11, 0]


def test_rising_energy_clips_to_zero():
    # A ratio taken the wrong way round would give this table for falling energies
    assert energy_table.skips(list(reversed(falling(60.0, 0.022)))) == [0] * 8


def test_large_step_clips_to_255():
    assert energy_table.skips(falling(60.0, 0.05)) == [255, 255, 222, 182, 139, 95, 49, 0]


def test_rounds_half_up():
    # 1024 (1 - 1001.5 / 1024) is exactly 22.5 in binary
    assert energy_table.skips([1024.0] + [1001.5] * 7)[0] == 23
    assert energy_table.skips([1024.0] + [1000.0] * 7)[0] == 24


def test_seven_energies_fail():
    with pytest.raises(MeasureError):
        energy_table.skips([60.0] * 7)


def test_vins_follow_the_tracking_rule():
    for ls_code, vin in energy_table.VINS.items():
        assert math.floor((vin - 1.45) / 0.29) == ls_code


def test_reads_energies_and_codes(runs):
    measured = energy_table.collect(runs)
    assert sorted(measured) == [0, 1, 2, 3]
    assert measured[3] == pytest.approx(falling(TOP_ENERGY, 0.022), rel=1e-6)


def test_missing_run_folder_fails(runs):
    shutil.rmtree(folder_of(runs, 2.1))
    with pytest.raises(MeasureError, match="no run folder"):
        energy_table.collect(runs)


def test_missing_post_log_fails(runs):
    (folder_of(runs, 1.8) / "post.log").unlink()
    with pytest.raises(MeasureError):
        energy_table.collect(runs)


@pytest.mark.parametrize("line", ["e500_pj = 65.5.1", "e500_pj = nan", "e500_pj = -65.5", "e500_pj 65.5", ""])
def test_garbled_energy_line_fails(runs, line):
    post = folder_of(runs, 1.5) / "post.log"
    text = "\n".join(line if row.startswith("e500_pj ") else row for row in post.read_text().splitlines())
    post.write_text(text + "\n")
    with pytest.raises(MeasureError):
        energy_table.collect(runs)


def test_repeated_energy_line_fails(runs):
    post = folder_of(runs, 1.5) / "post.log"
    post.write_text(post.read_text() + "e440_pj = 70\n")
    with pytest.raises(MeasureError):
        energy_table.collect(runs)


def test_wrong_ls_code_fails(tmp_path):
    for ls_code, vin in energy_table.VINS.items():
        write_run(tmp_path, vin, 1 if ls_code == 2 else ls_code, falling(TOP_ENERGY, 0.01))
    with pytest.raises(MeasureError, match="LS_CODE 1"):
        energy_table.collect(tmp_path)


def test_ls_code_changing_between_codes_fails(runs):
    log = folder_of(runs, 2.4) / "run.log"
    log.write_text(log.read_text() + operating_point(2))
    with pytest.raises(MeasureError):
        energy_table.read_ls_code(folder_of(runs, 2.4))


def test_missing_operating_point_fails(tmp_path):
    folder = write_run(tmp_path, 1.5, 0, falling(TOP_ENERGY, 0.01), points=7)
    with pytest.raises(MeasureError):
        energy_table.read_ls_code(folder)


def test_wrong_vin_fails(runs):
    deck = folder_of(runs, 1.8) / "run.sp"
    deck.write_text(deck.read_text().replace(".param vin=1.8", ".param vin=1.5"))
    with pytest.raises(MeasureError, match="VIN 1.5"):
        energy_table.collect(runs)


def test_rendered_rows(runs):
    text = energy_table.render(energy_table.collect(runs))
    assert text.startswith("// Pulse-energy scale table\n// Generated by `make energy-table` from epulse runs at typical, VIN 1.5, 1.8, 2.1 and 2.4 V.")
    assert "3'd3, 3'd4, 3'd5, 3'd6, 3'd7:" in text
    assert "3'd0: skip = 8'd145;" in text
    assert "3'd6: skip = 8'd4;" in text
    assert "3'd7: skip = 8'd0;" in text


def test_clipped_entries_are_listed(tmp_path):
    for ls_code, vin in energy_table.VINS.items():
        energies = falling(TOP_ENERGY, 0.01)
        if ls_code == 3:
            energies[0] = energies[7] * (1 - 0.004)
        write_run(tmp_path, vin, ls_code, energies)
    text = energy_table.render(energy_table.collect(tmp_path))
    assert "//   LS_CODE 3, code 0: -4.1\n" in text
    assert text.count("//   LS_CODE") == 1


def test_table_compiles_and_reads(runs, tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    table = tmp_path / "rovmep_energy_table.sv"
    energy_table.generate(runs, table)

    # Check one entry of each kind
    bench = tmp_path / "check.sv"
    bench.write_text(
        """`timescale 1ns / 1ps
module check;
    logic [2:0] code, ls_code;
    logic [7:0] skip;
    rovmep_energy_table dut (.code(code), .ls_code(ls_code), .skip(skip));
    initial begin
        code = 3'd2; ls_code = 3'd6; #1 $display("rail row %0d", skip);
        code = 3'd2; ls_code = 3'd1; #1 $display("second row %0d", skip);
        code = 3'd7; ls_code = 3'd3; #1 $display("top code %0d", skip);
        $finish;
    end
endmodule
"""
    )
    image = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(table), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0
    assert "rail row 106\n" in done.stdout
    assert "second row 40\n" in done.stdout
    assert "top code 0\n" in done.stdout


def test_command_exits_nonzero_on_empty_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["energy_table", "--no-run", "--out", str(tmp_path), "--table", str(tmp_path / "t.sv")])
    with pytest.raises(SystemExit) as stop:
        energy_table.main()
    assert stop.value.code == 1
    assert not (tmp_path / "t.sv").exists()
