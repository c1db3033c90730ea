# ==================================================================================================
# test_budget.py  Known answers and bad runs for the same-sample offset budget
# ==================================================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import budget  # noqa: E402

SCRIPT = ROOT / "benches/budget.py"
CORNER = "tt_1v80_27c"


def log_text(latch, gain, injection, rest, a1k=5.6, gain_latch=19.4, extra=""):
    trip = latch + gain + injection + rest
    return (f"plate_held          =  -2.0e-04\nplate_held          =  1.0e-04\n"
            f"a1k = {a1k}\ngain_latch = {gain_latch}\nbudget_trip_mv = {trip}\n"
            f"budget_latch_mv = {latch}\nbudget_gain_mv = {gain}\n"
            f"budget_injection_mv = {injection}\nbudget_rest_mv = {rest}\n{extra}")


def write_run(folder, texts, corner=CORNER):
    for sample, text in enumerate(texts, start=1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return folder


def script(folder, *corners):
    return subprocess.run([sys.executable, SCRIPT, str(folder), *(corners or (CORNER,))],
                          capture_output=True, text=True)


# --------------------------------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------------------------------

def test_spread_of_three():
    # mean 0.2, sample sigma 0.1
    assert budget.spread([0.1, 0.2, 0.3]) == pytest.approx(0.2 + 0.3)
    assert budget.spread([-0.1, -0.2, -0.3]) == pytest.approx(0.2 + 0.3)


def test_terms_of_a_known_run(tmp_path):
    texts = [log_text(0.1, 0.0, 0.01, 0.002),
             log_text(0.2, 0.05, 0.01, 0.000),
             log_text(0.3, 0.10, 0.01, -0.002)]
    result = budget.budget(budget.samples(str(write_run(tmp_path, texts)), CORNER))
    terms = dict(result["terms"])
    assert terms["Latch"] == pytest.approx(0.5)
    assert terms["Gain stage"] == pytest.approx(0.05 + 3 * 0.05)
    assert terms["Injection"] == pytest.approx(0.01, abs=1e-12)
    assert result["rest"] == pytest.approx(3 * 0.002)
    assert result["samples"] == 3
    assert dict(result["gains"])["A1k at clk"] == pytest.approx(5.6)
    assert "Second injection" not in terms


def test_second_injection_is_read_where_printed(tmp_path):
    texts = [log_text(0.1, 0.0, 0.0, 0.0, extra="budget_injection2_mv = 0.0\n"),
             log_text(0.2, 0.0, 0.0, 0.0, extra="budget_injection2_mv = 0.0\n")]
    # the trip holds the terms printed before the second injection, which is zero here
    terms = dict(budget.budget(budget.samples(str(write_run(tmp_path, texts)), CORNER))["terms"])
    assert terms["Second injection"] == 0.0


# --------------------------------------------------------------------------------------------------
# Unequal terms in both orders
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("large, small", [("Latch", "Gain stage"), ("Gain stage", "Latch")])
def test_columns_follow_their_terms(tmp_path, large, small):
    texts = []
    for value in (-1.0, 0.0, 1.0):
        big, little = value, value / 10
        latch, gain = (big, little) if large == "Latch" else (little, big)
        texts.append(log_text(latch, gain, 0.0, 0.0))
    terms = dict(budget.budget(budget.samples(str(write_run(tmp_path, texts)), CORNER))["terms"])
    assert terms[large] == pytest.approx(3.0)
    assert terms[small] == pytest.approx(0.3)


def test_table_keeps_corners_apart(tmp_path):
    write_run(tmp_path, [log_text(0.1, 0, 0, 0), log_text(0.3, 0, 0, 0)], corner="tt_1v80_27c")
    write_run(tmp_path, [log_text(1.0, 0, 0, 0), log_text(3.0, 0, 0, 0)], corner="ss_1v70_m40c")
    result = script(tmp_path, "ss_1v70_m40c", "tt_1v80_27c")
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| ss") or line.startswith("| tt")]
    assert rows[0].startswith("| ss_1v70_m40c")
    assert f"{2.0 + 3 * math.sqrt(2.0):.3f}" in rows[0]
    assert f"{0.2 + 3 * math.sqrt(0.02):.3f}" in rows[1]


# --------------------------------------------------------------------------------------------------
# Missing or garbled input
# --------------------------------------------------------------------------------------------------

def test_no_samples_fail(tmp_path):
    result = script(tmp_path)
    assert result.returncode != 0
    assert "no offset samples" in result.stderr


@pytest.mark.parametrize("slip, message", [
    (lambda text: text.replace("budget_gain_mv", "other"), "budget_gain_mv is missing"),
    (lambda text: text.replace("budget_rest_mv = 0", "budget_rest_mv = nan"), "not a number"),
    (lambda text: text + "budget_latch_mv = 0.2\n", "printed twice"),
    (lambda text: text.replace("budget_trip_mv = 0.2", "budget_trip_mv = 0.4"), "not the trip"),
])
def test_bad_sample_fails(tmp_path, slip, message):
    texts = [log_text(0.1, 0, 0, 0), slip(log_text(0.2, 0, 0, 0))]
    result = script(write_run(tmp_path, texts))
    assert result.returncode != 0
    assert message in result.stderr


def test_single_sample_fails(tmp_path):
    result = script(write_run(tmp_path, [log_text(0.1, 0, 0, 0)]))
    assert result.returncode != 0
    assert "two samples" in result.stderr
