# ==================================================================================================
# test_model.py  Channel model and the model bench's arithmetic
# ==================================================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


def delay(v, t0=2.0, tau=0.13, swing=1.8, gain=20.0, floor=1e-9):
    return max(0.0, t0 + tau * math.log(swing / (gain * max(abs(v), floor))))


# --------------------------------------------------------------------------------------------------
# Model in Icarus
# --------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    sources = [ROOT / "tests/model/centaz_channel_model_test.sv", ROOT / "model/centaz_channel_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", folder / "test.vvp", *sources], check=True)
    output = subprocess.run(["vvp", "-n", folder / "test.vvp"], check=True, capture_output=True, text=True).stdout
    names = ["delay_zero_ns", "delay_pico_ns", "delay_large_ns", "delay_large_negative_ns", "clamped_delay_ns",
             "rising_steps", "negative_delays", "decision_positive", "decision_negative", "decision_delay_ns",
             "slow_held", "same_seed_differences", "other_seed_differences", "draws", "above_half",
             "near_zero", "integer_above_half", "integer_near_zero", "chop_low_large", "chop_high_large",
             "chop_low_small", "chop_high_small", "flicker_line_lowest", "flicker_line_highest", "flicker_segments",
             "flicker_drawn_1k", "flicker_drawn_10k"]
    return model.figures(output, names)


def test_known_delays(printed):
    assert printed["delay_zero_ns"] == pytest.approx(delay(0.0), abs=1e-6)
    assert printed["delay_pico_ns"] == pytest.approx(delay(1e-12), abs=1e-6)
    assert printed["delay_large_ns"] == pytest.approx(delay(0.1), abs=1e-6)
    assert printed["delay_large_negative_ns"] == pytest.approx(delay(-0.1), abs=1e-6)
    assert printed["delay_zero_ns"] == pytest.approx(4.380992, abs=1e-5)


def test_delay_clamped_and_monotonic(printed):
    assert printed["clamped_delay_ns"] == 0
    assert printed["rising_steps"] == 0
    assert printed["negative_delays"] == 0


def test_decisions_and_their_timing(printed):
    assert printed["decision_positive"] == 1
    assert printed["decision_negative"] == 0
    assert printed["decision_delay_ns"] == pytest.approx(delay(1e-3), abs=2e-3)


def test_slow_decision_holds(printed):
    assert printed["slow_held"] == 0


def test_sequence_repeats_under_its_seed(printed):
    assert printed["same_seed_differences"] == 0
    assert printed["other_seed_differences"] > 500


def statistics_hold(above_half, near_zero, draws):
    return abs(above_half / draws - 0.3085) <= 0.005 and abs(near_zero / draws - 0.0797) <= 0.003


def test_normal_draw(printed):
    assert printed["draws"] == 100000
    assert statistics_hold(printed["above_half"], printed["near_zero"], printed["draws"])


def test_integer_draw_is_rejected(printed):
    assert not statistics_hold(printed["integer_above_half"], printed["integer_near_zero"], printed["draws"])


def test_chop_crosses_the_input_ahead_of_the_residual(printed):
    assert (printed["chop_low_large"], printed["chop_high_large"]) == (1, 0)
    assert (printed["chop_low_small"], printed["chop_high_small"]) == (1, 1)


def test_flicker_sections_follow_the_line(printed):
    assert 0.8 <= printed["flicker_line_lowest"] <= printed["flicker_line_highest"] <= 1.2


def test_drawn_flicker_follows_the_line(printed):
    assert printed["flicker_segments"] >= 75
    assert printed["flicker_drawn_1k"] == pytest.approx(1, abs=0.2)
    assert printed["flicker_drawn_10k"] == pytest.approx(1, abs=0.2)


# --------------------------------------------------------------------------------------------------
# Bench arithmetic
# --------------------------------------------------------------------------------------------------

def test_delay_fit_known_answer():
    t0, tau = model.delay_fit(delay(10e-3 / 20), 10e-3, delay(100e-3 / 20), 100e-3, 1.8)
    assert tau == pytest.approx(0.13)
    assert t0 == pytest.approx(2.0)


def test_delay_fit_rejects_swapped_or_flat_points():
    with pytest.raises(model.Failed):
        model.delay_fit(2.0, 100e-3, 2.3, 10e-3, 1.8)
    with pytest.raises(model.Failed):
        model.delay_fit(2.0, 10e-3, 2.3, 100e-3, 1.8)
    with pytest.raises(model.Failed):
        model.delay_fit(2.0, 10e-3, 2.0, 100e-3, 1.8)


def test_crossing_known_answer_and_bracket():
    assert model.crossing(-80, 489, -79, 556, 512) == pytest.approx(-80 + 23 / 67)
    assert model.crossing(10, 0, 14, 1024, 512) == pytest.approx(12)
    with pytest.raises(model.Failed):
        model.crossing(-79, 556, -80, 489, 512)
    with pytest.raises(model.Failed):
        model.crossing(-80, 520, -79, 556, 512)
    with pytest.raises(model.Failed):
        model.crossing(-80, 489, -79, 500, 512)


def test_input_offset_sign_and_scale():
    assert model.input_offset(2.0, 20.0) == pytest.approx(-0.1e-3)
    assert model.input_offset(-2.0, 20.0) == pytest.approx(0.1e-3)
    assert model.input_offset(2.0, 10.0) == pytest.approx(-0.2e-3)
    with pytest.raises(model.Failed):
        model.input_offset(2.0, 0.0)
    with pytest.raises(model.Failed):
        model.input_offset(2.0, -20.0)


REGISTERS = {"status": 2, "below_50_code": -80, "below_50_count": 489, "above_50_code": -79,
             "above_50_count": 556, "below_84_code": -65, "below_84_count": 849, "above_84_code": -64,
             "above_84_count": 864}


def test_recovered_known_answer():
    offset, sigma = model.recovered(REGISTERS, 1024, 3.75e-6)
    half = -80 + 23 / 67
    point = -65 + (1024 * model.SIGMA_POINT - 849) / 15
    assert offset == pytest.approx(-half * 3.75e-6)
    assert sigma == pytest.approx((point - half) * 3.75e-6)


@pytest.mark.parametrize("status", [0, 1, 6, 10, 14, 18])
def test_recovered_rejects_flags_unfinished_and_chopped(status):
    with pytest.raises(model.Failed):
        model.recovered(REGISTERS | {"status": status}, 1024, 3.75e-6)


# Straight state trips near -0.6 mV and crossed near +0.6 mV at an LSB of 3.75 uV
CHOPPED = {"status": 18, "below_50_code": -161, "below_50_count": 240, "above_50_code": -160,
           "above_50_count": 272, "below_84_code": -145, "below_84_count": 420, "above_84_code": -144,
           "above_84_count": 436, "crossed_below_50_code": 159, "crossed_below_50_count": 250,
           "crossed_above_50_code": 160, "crossed_above_50_count": 262, "crossed_below_84_code": 175,
           "crossed_below_84_count": 425, "crossed_above_84_code": 176, "crossed_above_84_count": 440}


def test_chop_readings_known_answer():
    straight, crossed = model.chop_readings(CHOPPED, 1024, 3.75e-6)
    assert straight == pytest.approx(-(-161 + 16 / 32) * 3.75e-6)
    assert crossed == pytest.approx(-(159 + 6 / 12) * 3.75e-6)
    assert straight == pytest.approx(0.601875e-3)
    assert crossed == pytest.approx(-0.598125e-3)


@pytest.mark.parametrize("status", [2, 16, 17, 22, 26])
def test_chop_readings_reject_flags_unfinished_and_unchopped(status):
    with pytest.raises(model.Failed):
        model.chop_readings(CHOPPED | {"status": status}, 1024, 3.75e-6)


def test_chop_readings_reject_a_crossing_outside_its_bracket():
    with pytest.raises(model.Failed):
        model.chop_readings(CHOPPED | {"crossed_above_50_count": 255}, 1024, 3.75e-6)


def test_chop_errors_known_answer():
    residual, mean = model.chop_errors(0.601875e-3, -0.598125e-3, 0.6e-3)
    assert residual == pytest.approx(0.0)
    assert mean == pytest.approx(1.875e-6)
    residual, mean = model.chop_errors(-0.595e-3, 0.605e-3, -0.6e-3)
    assert residual == pytest.approx(0.0)
    assert mean == pytest.approx(5e-6)
    residual, mean = model.chop_errors(0.62e-3, -0.60e-3, 0.6e-3)
    assert residual == pytest.approx(10e-6)
    assert mean == pytest.approx(10e-6)


def test_a_residual_added_after_the_chop_is_caught():
    # both states trip on the same side, so half the difference loses the injected residual
    residual, mean = model.chop_errors(0.6e-3, 0.6e-3, 0.6e-3)
    assert residual == pytest.approx(-0.6e-3)
    assert mean == pytest.approx(0.6e-3)


def test_larger_keeps_the_sign():
    assert model.larger(-3e-6, 2e-6) == -3e-6
    assert model.larger(1e-6, -0.5e-6) == 1e-6
    assert model.larger(-2e-6, 2e-6) == -2e-6


def test_error_pct_sign_and_zero():
    assert model.error_pct(110, 100) == pytest.approx(10)
    assert model.error_pct(90, 100) == pytest.approx(-10)
    with pytest.raises(model.Failed):
        model.error_pct(1, 0)


def test_figures_missing_or_garbled():
    assert model.figures("a1k = 5.7\nlatch_gain = 21\n", ["a1k", "latch_gain"]) == {"a1k": 5.7, "latch_gain": 21}
    with pytest.raises(model.Failed):
        model.figures("a1k = 5.7\n", ["a1k", "latch_gain"])
    with pytest.raises(model.Failed):
        model.figures("a1k = 5.7\nlatch_gain = 2x1\n", ["a1k", "latch_gain"])
    with pytest.raises(model.Failed):
        model.figures("", ["a1k"])


def test_failure_lines_are_caught():
    assert model.FAILURE.match("Error: no such vector")
    assert model.FAILURE.match("meas tran tout when ... failed!")
    assert model.FAILURE.match("latch offset search did not close")
    assert not model.FAILURE.match("a1k = 5.7")


def test_bench_fails_without_its_environment(tmp_path):
    bench = ROOT / "benches/model.py"
    result = subprocess.run([sys.executable, bench], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr
    garbled = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
               "SIGNOFF_VDD": "1.8V", "SIGNOFF_TEMP": "27"}
    result = subprocess.run([sys.executable, bench], capture_output=True, text=True, env=garbled)
    assert result.returncode == 1
    assert "SIGNOFF_VDD" in result.stderr


def test_chop_searches_print_the_larger_errors(monkeypatch, capsys):
    # the injected residual of the other sign swaps the states' records
    mirrored = {("crossed_" + key if not key.startswith("crossed_") else key[8:]): value
                for key, value in CHOPPED.items() if key != "status"}
    answers = {0.6e-3: CHOPPED, -0.6e-3: mirrored | {"status": 18}}

    def fake_search(folder, offset, sigma, *parameters, chopped, flicker, name):
        assert chopped and flicker == 20e-9
        return answers[round(offset, 6)] | {"cycles": 190000, "model_delay_ns": 2.0}

    monkeypatch.setattr(model, "search", fake_search)
    model.chop_searches(None, 0.0, 20e-9, 50e-6, (19.0, 1.5, 0.14, 1.8, 3.75e-6))
    printed = model.figures(capsys.readouterr().out, ["chop_plus_cycles", "chop_residual_mv", "chop_mean_mv"])
    assert printed["chop_plus_cycles"] == 190000
    assert printed["chop_residual_mv"] == pytest.approx(0.0, abs=1e-5)
    assert printed["chop_mean_mv"] == pytest.approx(1.875e-3, abs=1e-5)


def test_a_failed_chop_search_names_itself(monkeypatch):
    def fake_search(folder, offset, sigma, *parameters, chopped, flicker, name):
        return CHOPPED | {"status": 26, "cycles": 400000, "model_delay_ns": 2.0}

    monkeypatch.setattr(model, "search", fake_search)
    with pytest.raises(model.Failed, match="chop_plus"):
        model.chop_searches(None, 0.0, 20e-9, 50e-6, (19.0, 1.5, 0.14, 1.8, 3.75e-6))


def test_a_failed_chop_search_leaves_its_figures_out_and_goes_on(monkeypatch, capsys):
    def fake_search(folder, offset, sigma, *parameters, chopped, flicker, name):
        if name == "chop_minus":
            raise model.Failed("vvp -n chop_minus.vvp exited with 1")
        return CHOPPED | {"cycles": 190000, "model_delay_ns": 2.0}

    monkeypatch.setattr(model, "search", fake_search)
    model.report_chop(None, 0.0, 20e-9, 50e-6, (19.0, 1.5, 0.14, 1.8, 3.75e-6))
    captured = capsys.readouterr()
    assert "chop_minus" in captured.err
    assert "chop_residual_mv" not in captured.out and "chop_mean_mv" not in captured.out
