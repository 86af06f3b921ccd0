"""The mc post script on sweeps written into its run folder, and the make mc record over fake runs."""

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from isacarry.linearity import NOMINAL_LSB

SEED = {"SIGNOFF_SEED": "5"}
SOLVED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def write_sweep(folder, codes, extra_steps):
    codes = np.asarray(codes)
    currents = [(code + sum(size for upper, size in extra_steps.items() if code >= upper)) * NOMINAL_LSB
                for code in codes]
    lines = [" code              iout             "]
    lines += [f" {code:.10e}  {current:.10e} " for code, current in zip(codes, currents)]
    (folder / "mc.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(SOLVED * len(codes))


def test_post_of_a_known_step(tmp_path, run_post):
    write_sweep(tmp_path, range(1024), {512: 0.5, 300: -0.3})
    result = run_post("mc_post.py", environment=SEED)
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["seed"] == 5
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert (figures["dnl_code"], figures["boundary_code"]) == (512, 512)
    assert figures["boundary_dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    # Deepest at 511, where the endpoint line has risen by half the 0.2 LSB that the two steps add
    assert figures["inl_lsb"] == pytest.approx(0.3 + 0.2 * 511 / 1023, abs=0.01)
    assert figures["monotonic"] == 1
    assert "worst step 511 to 512 with DNL +0.49" in result.stdout


def test_post_of_a_falling_step(tmp_path, run_post):
    write_sweep(tmp_path, range(1024), {48: -1.25})
    result = run_post("mc_post.py", environment=SEED)
    assert result.returncode == 0, result.stderr
    assert result.figures["monotonic"] == 0
    assert result.figures["smallest_step_lsb"] == pytest.approx(-0.25, abs=0.01)


def test_post_fails_on_a_missing_or_repeated_code(tmp_path, run_post):
    write_sweep(tmp_path, [code for code in range(1024) if code != 600], {})
    result = run_post("mc_post.py", environment=SEED)
    assert result.returncode != 0 and result.figures == {}
    write_sweep(tmp_path, [*range(1024), 17], {})
    result = run_post("mc_post.py", environment=SEED)
    assert result.returncode != 0 and "more than once" in result.stderr


def test_post_fails_on_an_operating_point_from_the_transient_fallback(tmp_path, run_post):
    write_sweep(tmp_path, range(1024), {})
    with (tmp_path / "run.log").open("a") as log:
        log.write("Warning: source stepping failed\nNote: Transient op started\n")
    result = run_post("mc_post.py", environment=SEED)
    assert result.returncode != 0 and result.figures == {}
    assert "transient fallback" in result.stderr


def test_post_fails_without_a_sweep_or_a_seed(tmp_path, run_post):
    result = run_post("mc_post.py", environment=SEED)
    assert result.returncode != 0 and result.figures == {}
    write_sweep(tmp_path, range(1024), {})
    result = run_post("mc_post.py")
    assert result.returncode != 0 and "SIGNOFF_SEED" in result.stderr


def fake_run(folder, sample, figures, seed=None):
    run = folder / f"slow_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at ss\n.option seed={seed or sample} reltol=1e-4 method=gear\n")
    (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return run


def mc_figures(dnl, inl, monotonic=1, seed=1):
    return {"seed": seed, "dnl_lsb": dnl, "dnl_code": 512, "boundary_dnl_lsb": dnl, "boundary_code": 512,
            "inl_lsb": inl, "inl_code": 300, "smallest_step_lsb": 1 - dnl, "monotonic": monotonic}


def record(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mc_post.py"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("first, second, worst_seed", [((0.3, 0.2), (0.1, 0.4), 1), ((0.1, 0.2), (0.3, 0.4), 2)])
def test_record_names_the_worst_seed(tmp_path, first, second, worst_seed):
    fake_run(tmp_path, 1, mc_figures(*first, seed=1))
    fake_run(tmp_path, 2, mc_figures(*second, seed=2, monotonic=0))
    result = record("--transistors", tmp_path, "--samples", 2)
    assert result.returncode == 0, result.stdout
    assert f"Worst DNL over 2 seeds is 0.3000 LSB, at seed {worst_seed}." in result.stdout
    assert "Worst INL over 2 seeds is 0.4000 LSB, at seed 2." in result.stdout
    assert "1 of 2 seeds are monotonic." in result.stdout


def test_record_fails_on_a_run_without_figures(tmp_path):
    fake_run(tmp_path, 1, mc_figures(0.1, 0.2))
    figures = mc_figures(0.1, 0.2, seed=2)
    del figures["inl_lsb"]
    fake_run(tmp_path, 2, figures)
    result = record("--transistors", tmp_path, "--samples", 2)
    assert result.returncode != 0
    assert "No figures" in result.stdout and "no figure inl_lsb" in result.stdout


def test_record_fails_on_a_seed_that_differs_from_the_deck(tmp_path):
    fake_run(tmp_path, 1, mc_figures(0.1, 0.2, seed=7))
    result = record("--transistors", tmp_path, "--samples", 1)
    assert result.returncode != 0 and "the deck has seed 1" in result.stdout


def test_record_fails_on_a_missing_run(tmp_path):
    fake_run(tmp_path, 1, mc_figures(0.1, 0.2))
    result = record("--transistors", tmp_path, "--samples", 3)
    assert result.returncode != 0 and "slow_sample_2, slow_sample_3" in result.stdout


def test_model_record(tmp_path):
    for sample, inl in enumerate([0.2, 0.6, 1.1, 0.4], start=1):
        run = tmp_path / f"slow_sample_{sample}"
        run.mkdir()
        (run / "command.log").write_text(f"inl_lsb = {inl}\ninl_pass = {int(inl <= 1)}\nmonotonic = 1\n")
    result = record("--model", tmp_path, "--samples", 4)
    assert result.returncode == 0, result.stdout
    row = result.stdout.splitlines()[-1].split()
    assert row[:4] == ["4", "0.5000", "1.0250", "1.1000"]
    assert row[4:] == ["75.0", "%", "50.0", "%", "4", "of", "4"]


def test_model_record_fails_without_the_yield_runs(tmp_path):
    result = record("--model", tmp_path / "yield", "--samples", 200)
    assert result.returncode != 0 and "No figures" in result.stdout


def test_code_envelope_spans_the_seeds(tmp_path):
    first = fake_run(tmp_path, 1, mc_figures(0.5, 0.3, seed=1))
    second = fake_run(tmp_path, 2, mc_figures(0.2, 0.1, seed=2))
    write_sweep(first, range(1024), {512: 0.5})
    write_sweep(second, range(1024)[::-1], {256: -0.2})
    target = tmp_path / "codes.csv"
    result = record("--transistors", tmp_path, "--samples", 2, "--codes", target, "--source", "a test")
    assert result.returncode == 0, result.stdout
    lines = target.read_text().splitlines()
    assert lines[0] == "# a test, 2 seeds at the slow corner, DNL at code k is the step k - 1 to k"
    rows = {int(line.split(",")[0]): [float(value) for value in line.split(",")[1:]] for line in lines[2:]}
    assert len(rows) == 1024 and rows[0] == [0, 0, 0, 0]
    # DNL at 512 is the first seed's half step, at 256 the second seed's fall, each against the other's 0
    assert rows[512][2] == pytest.approx(0.0, abs=0.01) and rows[512][3] == pytest.approx(0.5, abs=0.01)
    assert rows[256][2] == pytest.approx(-0.2, abs=0.01) and rows[256][3] == pytest.approx(0.0, abs=0.01)
    # INL just below 512 is the first seed's dip, below the line by about a quarter step
    assert rows[511][0] == pytest.approx(-0.5 * 511 / 1023, abs=0.01)


def test_code_envelope_fails_on_a_missing_code(tmp_path):
    run = fake_run(tmp_path, 1, mc_figures(0.1, 0.1, seed=1))
    write_sweep(run, [code for code in range(1024) if code != 700], {})
    result = record("--transistors", tmp_path, "--samples", 1, "--codes", tmp_path / "codes.csv")
    assert result.returncode != 0 and not (tmp_path / "codes.csv").exists()
