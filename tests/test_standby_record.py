"""The make standby record over fake runs of the standby, standby_power and dis_open benches."""

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from isacarry import standby
from isacarry.linearity import NOMINAL_LSB

VDD = 3.0
EDGE = 2e-9
LEAD = 5e-6
QUIET = 30e-6
RISES = LEAD + np.concatenate([[0], np.cumsum(np.add(standby.WIDTHS, QUIET))[:-1]])
FALLS = RISES + np.asarray(standby.WIDTHS)
T_END = FALLS[-1] + QUIET

NETLISTS = "Not a sign-off. Schematic of isa_bias, isa_driver, isa_switch; runs in build/standby/spec"
STANDBY = {"dis_dark_ns": 161.1, "dis_peak_lsb": 0.4466, "en_settle_us": 6.689, "en_peak_lsb": 0.3199}


def width_notes(corner):
    """The standby post's note of each disable width and code, with figures that differ by corner."""
    shift = {"typ": 0.0, "slow": 0.5, "fast": -0.5}[corner]
    lines = []
    for code in (1023, 16):
        for number, width in enumerate(standby.WIDTHS):
            settle = 6 + number / 10 + shift + (0.05 if code == 16 and number == 3 else 0)
            peak = 0.1 + number / 100 + (0.2 if code == 16 and number == 5 else 0)
            lines.append(f"# code {code}, {standby.width_name(width)} disable: settled in {settle:.2f} us "
                         f"at {code:.2f} LSB, {peak:.3f} LSB over on enable\n")
    return "".join(lines)


def write_trace(path, end=T_END):
    """dis with 2 ns edges through the bench's disables, vbp lifted with it and iout dark in standby."""
    edges = np.concatenate([[rise, rise + EDGE, fall, fall + EDGE] for rise, fall in zip(RISES, FALLS)])
    t = np.unique(np.round(np.concatenate([np.arange(0, end, 0.5e-6), [end], edges]), 12))
    t = t[t <= end]
    dis = np.interp(t, [0, *edges, T_END + 1], [0, *[0, VDD, VDD, 0] * len(RISES), 0])
    vbp = 1.8 + dis * 0.4
    iout = 1024 * NOMINAL_LSB * (1 - dis / VDD)
    lines = [" time              dis               vbp               iout"]
    lines += [f" {a:.10e}  {b:.10e}  {c:.10e}  {d:.10e}" for a, b, c, d in zip(t, dis, vbp, iout)]
    path.write_text("\n".join(lines) + "\n")


def fake_runs(out, figures=STANDBY, standby_uw="112.2", trace_end=T_END, notes=width_notes):
    for corner in ("typ", "slow", "fast"):
        folder = out / "spec" / "standby" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"# code 1023: dark at {corner}\n" + notes(corner)
                                         + "".join(f"{name} = {value}\n" for name, value in figures.items()))
        write_trace(folder / "standby_1023.txt", end=trace_end)
        for bench, text in (("standby_power", f"# output 3.2E-07 LSB in standby\nstandby_uw = {standby_uw}\n"),
                            ("dis_open", "# dis floats to 3.3 V\ndis_open_lsb = 6.49413E-11\n")):
            folder = out / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("Note: ngspice\npower   =  1.1e-04 from= 1.5e-05 to= 2e-05\n" + text)


def record(out, runs, printed=NETLISTS):
    log = out.parent / "standby.log"
    log.write_text(f"standby slow: dis_dark_ns=161.1\n{printed}\n")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "standby_record.py"), str(out),
                           "--command", "signoff sim standby", "--commit", "abc1234", "--log", str(log),
                           "--runs", str(runs)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_record_holds_each_corner_and_its_notes(tmp_path):
    fake_runs(tmp_path / "out")
    result = record(tmp_path / "out", tmp_path / "runs")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "runs" / "standby.txt").read_text().splitlines()
    assert lines[:3] == ["# make standby at commit abc1234", "# signoff sim standby", f"# {NETLISTS}"]
    assert lines[3].split() == ["corner", *STANDBY, "standby_uw", "dis_open_lsb"]
    assert lines[5].split() == ["slow", "161.1", "0.4466", "6.689", "0.3199", "112.2", "6.494e-11"]
    assert "slow standby: code 1023: dark at slow" in lines
    assert "fast dis_open: dis floats to 3.3 V" in lines


def test_record_holds_each_width_at_each_corner(tmp_path):
    fake_runs(tmp_path / "out")
    assert record(tmp_path / "out", tmp_path / "runs").returncode == 0
    lines = (tmp_path / "runs" / "standby.txt").read_text().splitlines()
    assert lines[7] == "" and lines[30] == ""
    assert lines[8].split() == ["width_ns", "corner", "en_settle_us", "en_peak_lsb"]
    rows = [line.split() for line in lines[9:30]]
    assert [row[0] for row in rows[:7]] == ["1000000", "20", "100", "300", "1000", "3000", "10000"]
    assert [row[1] for row in rows[::7]] == ["typ", "slow", "fast"]

    # the worse code in each figure, code 16 in settling at 300 ns and in overshoot at 3 us
    slow = {row[0]: row[2:] for row in rows if row[1] == "slow"}
    assert slow["300"] == ["6.85", "0.13"]
    assert slow["3000"] == ["7", "0.35"]
    assert slow["1000000"] == ["6.5", "0.1"]
    assert "slow standby: code 16, 300 ns disable: settled in 6.85 us at 16.00 LSB, 0.130 LSB over on enable" in lines


def test_trace_windows_start_at_each_edge(tmp_path):
    fake_runs(tmp_path / "out")
    assert record(tmp_path / "out", tmp_path / "runs").returncode == 0
    lines = (tmp_path / "runs" / "standby_trace.csv").read_text().splitlines()
    assert lines[0].startswith("# make standby at commit abc1234, code 1023")
    assert lines[1] == "corner,width_ns,edge,time_us,dis_v,vbp_v,iout_lsb"
    rows = [line.split(",") for line in lines[2:]]
    assert [row[0] for row in rows[::1043]] == ["typ", "slow", "fast"]
    rows = [row[1:] for row in rows if row[0] == "slow"]
    disable = [row[1:] for row in rows if row[:2] == ["1000000", "disable"]]
    enable = [row[1:] for row in rows if row[:2] == ["1000000", "enable"]]
    short = [row[1:] for row in rows if row[:2] == ["300", "disable"]]
    assert len(disable) == 201 and len(enable) == 241 and len(short) == 601
    assert (disable[0][1], disable[-1][1], enable[0][1], enable[-1][1]) == ("-0.050", "0.350", "-1.000", "11.000")
    assert (short[0][1], short[-1][1]) == ("-0.500", "14.500")

    # dis passes half its swing at time 0, and iout is half way down there
    at_edge = {row[0]: row for row in disable + enable if row[1] in ("0.000", "-0.000")}
    assert float(at_edge["disable"][2]) == pytest.approx(VDD / 2, abs=1e-3)
    assert float(at_edge["enable"][4]) == pytest.approx(512, abs=0.01)
    assert float(disable[0][4]) == pytest.approx(1024, abs=0.01)

    # the short disable is dark from 0 to 0.3 us and lit again after it
    lit = {row[1]: float(row[4]) for row in short}
    assert lit["-0.100"] == pytest.approx(1024, abs=0.01)
    assert lit["0.150"] == pytest.approx(0, abs=0.01)
    assert lit["0.400"] == pytest.approx(1024, abs=0.01)


def test_missing_figure_writes_no_record(tmp_path):
    fake_runs(tmp_path / "out", figures={name: value for name, value in STANDBY.items() if name != "en_peak_lsb"})
    result = record(tmp_path / "out", tmp_path / "runs")
    assert result.returncode != 0 and "no figure en_peak_lsb" in result.stderr
    assert not (tmp_path / "runs" / "standby.txt").exists()


def test_figure_that_is_no_number_fails(tmp_path):
    fake_runs(tmp_path / "out", standby_uw="nan(ind)")
    result = record(tmp_path / "out", tmp_path / "runs")
    assert result.returncode != 0 and "standby_uw is 'nan(ind)'" in result.stderr


def test_log_without_the_netlists_fails(tmp_path):
    fake_runs(tmp_path / "out")
    result = record(tmp_path / "out", tmp_path / "runs", printed="SIGNOFF ERROR")
    assert result.returncode != 0 and "0 lines on the netlists simulated" in result.stderr


def test_missing_corner_fails(tmp_path):
    fake_runs(tmp_path / "out")
    for path in sorted((tmp_path / "out" / "spec" / "dis_open" / "fast").iterdir()):
        path.unlink()
    (tmp_path / "out" / "spec" / "dis_open" / "fast").rmdir()
    result = record(tmp_path / "out", tmp_path / "runs")
    assert result.returncode != 0 and "no run of dis_open at fast" in result.stderr


def test_missing_width_note_fails(tmp_path):
    def notes(corner):
        return "".join(line + "\n" for line in width_notes(corner).splitlines()
                       if line != "# code 16, 300 ns disable: settled in 6.35 us at 16.00 LSB, 0.130 LSB over on enable")

    fake_runs(tmp_path / "out", notes=notes)
    result = record(tmp_path / "out", tmp_path / "runs")
    assert result.returncode != 0 and "no note of code 16 after the 300 ns disable" in result.stderr
    assert not (tmp_path / "runs" / "standby.txt").exists()


def test_width_noted_twice_fails(tmp_path):
    fake_runs(tmp_path / "out", notes=lambda corner: width_notes(corner) * 2)
    result = record(tmp_path / "out", tmp_path / "runs")
    assert result.returncode != 0 and "code 1023 after the 1 ms disable is noted twice" in result.stderr


def test_trace_that_ends_before_the_last_disable_fails(tmp_path):
    fake_runs(tmp_path / "out", trace_end=FALLS[-2] + 8e-6)
    result = record(tmp_path / "out", tmp_path / "runs")
    assert result.returncode != 0 and "dis holds 6 pulses, 7 planned" in result.stderr
