# ==================================================================================================
# test_offset_population.py  Known answers and bad runs for the offset population
# ==================================================================================================

import math
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import offset_population  # noqa: E402

SCRIPT = ROOT / "benches/offset_population.py"
CORNER = "ss_1v70_m40c"
FIVE = [0.1, -0.2, 0.3, 0.05, 0.25]


def write_run(folder, values, text="settle_mv = 0.02\nresidual_mv = {}\ncm_shift_mv = 0.05\n"):
    for sample, value in enumerate(values, start=1):
        run = folder / "spec" / "offset" / f"{CORNER}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text.format(value))
    return folder


def script(folder, *extra):
    return subprocess.run([sys.executable, SCRIPT, folder, "--corner", CORNER, *extra],
                          capture_output=True, text=True)


# --------------------------------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------------------------------

def test_spread_of_five():
    mean, sigma, figure = offset_population.spread(FIVE)
    assert mean == pytest.approx(0.1)
    assert sigma == pytest.approx(math.sqrt(0.155 / 4))
    assert figure == pytest.approx(0.1 + 3 * math.sqrt(0.155 / 4))


def test_negative_mean_counts_by_magnitude():
    assert offset_population.spread([-1.0, -2.0, -3.0])[2] == pytest.approx(2.0 + 3 * 1.0)


def test_quantile_interpolates():
    ordered = [0.0, 10.0, 20.0, 30.0, 40.0]
    assert offset_population.quantile(ordered, 0.0) == 0.0
    assert offset_population.quantile(ordered, 0.05) == pytest.approx(2.0)
    assert offset_population.quantile(ordered, 0.95) == pytest.approx(38.0)
    assert offset_population.quantile(ordered, 1.0) == 40.0


def test_equal_samples_give_a_closed_interval():
    assert offset_population.interval([-0.4] * 20) == pytest.approx((0.4, 0.4))


def test_interval_is_repeatable_and_brackets_the_figure():
    values = [math.sin(3.7 * index) * 0.15 + 0.02 for index in range(100)]
    figure = offset_population.spread(values)[2]
    low, high = offset_population.interval(values)
    assert offset_population.interval(values) == (low, high)
    assert low < figure < high


def test_interval_width_follows_sigma_error():
    # For a normal population, 3 sigma from n samples spreads by about 3 sigma / sqrt(2 n),
    # and the 90% interval spans about 2 * 1.645 of that.
    draw = statistics.NormalDist(0.0, 0.1)
    values = draw.samples(400, seed=7)
    low, high = offset_population.interval(values, resamples=2000)
    expected = 2 * 1.645 * 3 * 0.1 / math.sqrt(2 * 400)
    assert high - low == pytest.approx(expected, rel=0.25)


def test_script_prints_figures(tmp_path):
    done = script(write_run(tmp_path, FIVE), "--samples", "5")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert figures["samples"] == "5"
    assert float(figures["mean_mv"]) == pytest.approx(0.1, rel=1e-5)
    assert float(figures["mean_3sigma_mv"]) == pytest.approx(0.1 + 3 * math.sqrt(0.155 / 4), rel=1e-5)
    assert float(figures["ci90_low_mv"]) <= float(figures["mean_3sigma_mv"]) <= float(figures["ci90_high_mv"])


def test_first_samples_only(tmp_path):
    done = script(write_run(tmp_path, [-1.0, -2.0, -3.0, 50.0]), "--samples", "4", "--first", "3")
    assert done.returncode == 0, done.stderr
    assert "mean_3sigma_mv = 5\n" in done.stdout


# --------------------------------------------------------------------------------------------------
# Missing or garbled samples
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "settle_mv = 0.02\n",
    "residual_mv = \n",
    "residual_mv = nan\n",
    "residual_mv = inf\n",
    "residual_mv = 0.2.1\n",
    "residual_mv = 0.2 mV\n",
    "residual_mv = 0.2\nresidual_mv = 0.3\n",
    "",
])
def test_bad_sample_fails(text, tmp_path):
    with pytest.raises(offset_population.Garbled):
        offset_population.residual(text)
    write_run(tmp_path, FIVE)
    (tmp_path / "spec" / "offset" / f"{CORNER}_sample_3" / "run.log").write_text(text)
    assert script(tmp_path, "--samples", "5").returncode != 0


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, FIVE)
    (tmp_path / "spec" / "offset" / f"{CORNER}_sample_4" / "run.log").unlink()
    assert script(tmp_path, "--samples", "5").returncode != 0


def test_short_run_fails(tmp_path):
    assert script(write_run(tmp_path, FIVE), "--samples", "6").returncode != 0


def test_extra_sample_fails(tmp_path):
    assert script(write_run(tmp_path, FIVE), "--samples", "4").returncode != 0


def test_other_corner_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, write_run(tmp_path, FIVE), "--corner", "tt_1v80_27c",
                           "--samples", "5"], capture_output=True, text=True)
    assert done.returncode != 0


def test_single_sample_fails(tmp_path):
    assert script(write_run(tmp_path, [0.1]), "--samples", "1").returncode != 0
