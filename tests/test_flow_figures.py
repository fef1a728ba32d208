"""Tests of flow/figures.sh: the flow bench's slack and logic-power figures from OpenSTA's
reports."""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "figures.sh")
CASES = os.path.join(ROOT, "tests", "cases")


def run(kind, path):
    return subprocess.run(["bash", SCRIPT, kind, str(path)], capture_output=True, text=True)


def figures(out):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def test_power_known_report():
    r = run("power", os.path.join(CASES, "sta_power_report.txt"))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    # Total 1.065036e-05 W: 10.650 uW, 5.917 uA at 1.8 V, 1.189 % of 896 uW
    assert f["logic_power_uw"] == pytest.approx(10.650, abs=1e-3)
    assert f["logic_current_ua"] == pytest.approx(10.65036 / 1.8, abs=1e-3)
    assert f["logic_power_pct_po"] == pytest.approx(10.65036 / 896 * 100, abs=1e-3)


def test_power_takes_the_total_not_a_group(tmp_path):
    text = open(os.path.join(CASES, "sta_power_report.txt")).read()
    bad = tmp_path / "p.txt"
    bad.write_text(text.replace("1.065036e-05", "2.130072e-05"))
    assert figures(run("power", bad).stdout)["logic_power_uw"] == pytest.approx(21.301, abs=1e-3)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("Total ", "Tot "),                        # no Total row
    lambda t: t.replace("1.065036e-05", "n/a"),                   # garbled number
    lambda t: "",                                                 # empty report
])
def test_power_garbled_fails(tmp_path, edit):
    text = open(os.path.join(CASES, "sta_power_report.txt")).read()
    bad = tmp_path / "p.txt"
    bad.write_text(edit(text))
    r = run("power", bad)
    assert r.returncode != 0 and r.stdout == ""


def test_power_missing_report_fails(tmp_path):
    assert run("power", tmp_path / "none.txt").returncode != 0


def test_slack_known_report():
    r = run("slack", os.path.join(CASES, "sta_slack_report.txt"))
    assert r.returncode == 0, r.stderr
    assert float(r.stdout) == pytest.approx(0.2355)


@pytest.mark.parametrize("setup,hold,worst", [
    ("1.3264", "0.2355", 0.2355),      # hold worse
    ("0.2355", "1.3264", 0.2355),      # setup worse
    ("-0.2136", "0.1349", -0.2136),    # a negative setup slack
    ("0.0400", "-0.0168", -0.0168),    # a negative hold slack
])
def test_slack_picks_the_worse_in_either_order(tmp_path, setup, hold, worst):
    p = tmp_path / "s.txt"
    p.write_text(f"worst slack max {setup}\nworst slack min {hold}\n")
    assert float(run("slack", p).stdout) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "worst slack max 1.3264\n",                         # no hold line
    "worst slack min 0.2355\n",                         # no setup line
    "worst slack max INF\nworst slack min 0.2355\n",     # garbled number
    "",
])
def test_slack_garbled_fails(tmp_path, text):
    p = tmp_path / "s.txt"
    p.write_text(text)
    r = run("slack", p)
    assert r.returncode != 0 and r.stdout == ""
