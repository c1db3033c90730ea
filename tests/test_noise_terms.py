# ==================================================================================================
# test_noise_terms.py  Known answers and bad logs for the noise terms
# ==================================================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise_terms  # noqa: E402

CASE = (ROOT / "tests/cases/noise_log.txt").read_text()
SCRIPT = ROOT / "benches/noise_terms.py"


def within(state, old, new):
    """A change to one state of the case only."""
    def change(text):
        head, marker, rest = text.partition(f"noise state {state}\n")
        body, following, tail = rest.partition("noise state ")
        assert marker and old in body
        return head + marker + body.replace(old, new) + following + tail
    return change


def run(text, tmp_path, temperature="125"):
    log = tmp_path / "run.log"
    log.write_text(text)
    environment = {"PATH": "/usr/bin:/bin"} | ({"SIGNOFF_TEMP": temperature} if temperature is not None else {})
    return subprocess.run([sys.executable, SCRIPT, log], capture_output=True, text=True, env=environment)


# --------------------------------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------------------------------

def test_terms_of_the_case():
    found = noise_terms.terms(CASE, 125.0)
    assert found["comparison_preamp_uv"] == pytest.approx(3e-3 / 20 * 1e6)
    assert found["comparison_gain_uv"] == pytest.approx(4e-3 / 20 * 1e6)
    assert found["comparison_uv"] == pytest.approx(5e-3 / 20 * 1e6)
    assert found["stored_preamp_uv"] == pytest.approx(1.2e-3 / 8 * 1e6)
    assert found["stored_sampler_uv"] == pytest.approx(5e-4 / 8 * 1e6)
    assert found["stored_uv"] == pytest.approx(1.3e-3 / 8 * 1e6)
    latch = math.sqrt(2 * 1.380649e-23 * 398.15 / 20e-15) / 20 * 1e6
    assert found["latch_uv"] == pytest.approx(latch)
    assert found["input_uv"] == pytest.approx(math.sqrt(250.0 ** 2 + 162.5 ** 2 + latch ** 2))


def test_densities_of_the_case():
    found = noise_terms.terms(CASE, 125.0)
    assert found["flicker_1k_nv"] == pytest.approx(math.hypot(6e-7, 2.5e-7) / 20 * 1e9)
    assert found["preamp_removed_1k_nv"] == pytest.approx(5e-7 / 8 * 1e9)
    assert found["white_10m_nv"] == pytest.approx(1.6e-7 / 16 * 1e9)


def test_held_state_is_referred_by_the_comparison_gain():
    changed = within("held_1k", "inoise_spectrum = 1.000000e-03", "inoise_spectrum = 5.000000e-02")(CASE)
    assert noise_terms.terms(changed, 125.0)["flicker_1k_nv"] == pytest.approx(32.5)
    doubled = CASE.replace("chain_gain = 20\n", "chain_gain = 40\n")
    assert noise_terms.terms(doubled, 125.0)["flicker_1k_nv"] == pytest.approx(16.25)


def test_partials_are_not_counted_twice():
    found = noise_terms.terms(CASE, 125.0)
    assert found["comparison_preamp_uv"] < 1.01 * 150.0


def test_bench_devices_form_their_own_term():
    assert noise_terms.block_of("onoise_total_r.rholdp") == "bench"
    assert noise_terms.block_of("onoise_total.m.xloadp.sky130_fd_sc_hd__inv_1.msky130_fd_pr__nfet_01v8") == "bench"
    assert noise_terms.block_of("onoise_total.m.xdut.xgain.xm3.msky130_fd_pr__pfet_01v8_lvt") == "gain"


def test_block_order_does_not_matter():
    lines = CASE.split("\n")
    start, end = lines.index("onoise_total.m.xdut.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt = 3.000000e-03"), lines.index(
        "onoise_total.m.xdut.xgain.xm1.msky130_fd_pr__nfet_01v8 = 4.000000e-03")
    swapped = lines[:start] + [lines[end]] + lines[start:end] + lines[end + 1:]
    assert noise_terms.terms("\n".join(swapped), 125.0) == pytest.approx(noise_terms.terms(CASE, 125.0))


def test_temperature_enters_the_latch_term():
    hot, cold = noise_terms.terms(CASE, 125.0), noise_terms.terms(CASE, -40.0)
    assert hot["latch_uv"] / cold["latch_uv"] == pytest.approx(math.sqrt(398.15 / 233.15))


def test_script_prints_figures(tmp_path):
    done = run(CASE, tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["comparison_uv"]) == pytest.approx(250.0, rel=1e-5)
    assert float(figures["flicker_1k_nv"]) == pytest.approx(32.5, rel=1e-5)
    assert float(figures["preamp_removed_1k_nv"]) == pytest.approx(62.5, rel=1e-5)
    assert float(figures["white_10m_nv"]) == pytest.approx(10.0, rel=1e-5)


# --------------------------------------------------------------------------------------------------
# Missing or garbled input
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda text: text.replace("noise state autozero", "noise state other"),
    lambda text: text.replace("chain_gain = 20\n", ""),
    lambda text: text.replace("op_drift_mv = 0.12", "op_drift_mv = 1.5"),
    lambda text: text.replace("on_drift_mv = -0.08", "on_drift_mv = -2"),
    lambda text: text.replace("gp_drift_mv = 0.05", "gp_drift_mv = 1.5"),
    lambda text: text.replace("gn_drift_mv = -0.04\n", ""),
    lambda text: text.replace("latch_cint_ff = 20", "latch_cint_ff = 19"),
    lambda text: text.replace("latch_cint_ff = 20", "latch_cint_ff = 501"),
    lambda text: text.replace("onoise_total = 5.000000e-03", "onoise_total = 9.000000e-03"),
    lambda text: text.replace("onoise_total = 1.625000e-04\n", ""),
    lambda text: text.replace("preamp_gain = 8", "preamp_gain = -8"),
    lambda text: text.replace("noise state comparison", "noise state comparison\nnoise state comparison"),
    lambda text: "",
    lambda text: text.replace("noise state held_1k", "noise state other"),
    lambda text: text.replace("noise state white_10m", "noise state other"),
    lambda text: text.replace("chain_gain_10m = 16\n", ""),
    lambda text: text.replace("chain_gain_10m = 16", "chain_gain_10m = 0"),
    within("held_1k", "frequency = 1.0000000000e+03", "frequency = 1.0000000000e+04"),
    within("held_1k", "frequency = 1.0000000000e+03\n", ""),
    within("preamp_1k", "frequency = 1.0000000000e+03", "frequency = 1.0000000000e+07"),
    within("white_10m", "frequency = 1.0000000000e+07", "frequency = 1.0000000000e+03"),
    within("white_10m", "onoise_spectrum = 1.600000e-07\n", ""),
    within("white_10m", "onoise_spectrum = 1.600000e-07", "onoise_spectrum = nan"),
    within("white_10m", "onoise_spectrum = 1.600000e-07", "onoise_spectrum = 0.000000e+00"),
    within("held_1k", "onoise_spectrum = 6.576473e-07\n", ""),
    within("held_1k", "onoise_spectrum = 6.576473e-07", "onoise_spectrum = 9.000000e-07"),
    within("held_1k", "xdut.xgain.", "xdut.xother."),
    within("held_1k", "xdut.xlatch.", "xdut.xother."),
    within("held_1k", "onoise.m.xdut.xlatch.x3.msky130_fd_pr__pfet_01v8_lvt = 2.500000e-07",
           "onoise.m.xdut.xlatch.x3.msky130_fd_pr__pfet_01v8_lvt = 2.500000e-07\n"
           "onoise.m.xdut.xlatch.x3.msky130_fd_pr__pfet_01v8_lvt = 2.500000e-07"),
    within("preamp_1k", "xdut.xpreamp.", "xdut.xother."),
    within("preamp_1k", "onoise_spectrum = 5.141984e-07", "onoise_total = 5.141984e-07"),
])
def test_bad_logs_fail(change, tmp_path):
    with pytest.raises(noise_terms.Garbled):
        noise_terms.terms(change(CASE), 125.0)
    assert run(change(CASE), tmp_path).returncode != 0


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, tmp_path / "absent.log"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_TEMP": "125"})
    assert done.returncode != 0


def test_missing_temperature_fails(tmp_path):
    assert run(CASE, tmp_path, temperature=None).returncode != 0
