# ============================================================================
# test_logic.py   rudq_ctrl through d_cosim in the burst deck
# ============================================================================

import re
import subprocess

import pytest

from rudquench import onset, testbench

RESET_NS = 50
ARM_NS   = 400


def deck_lines():
    return [line.split() for line in testbench.logic(RESET_NS, ARM_NS).splitlines()]


def instance(name):
    text = testbench.logic(RESET_NS, ARM_NS)
    found = re.search(rf"^{name}\s+(.*)$", text, re.MULTILINE)
    assert found, f"no instance {name}"
    return found.group(1)


def bracketed(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_vectors_follow_the_wrapper_from_the_msb():
    wrapper = (testbench.ROOT / "rtl" / "rudq_ctrl_cosim.sv").read_text()
    ports = {}
    for port, vector, bit in re.findall(r"\.(\w+)\s*\((in|out)_vector\[(\d+)", wrapper):
        ports[(vector, int(bit))] = port
    inputs = [ports[("in", bit)] for bit in range(4, -1, -1)]
    assert tuple(inputs) == testbench.LOGIC_INPUTS
    assert re.search(r"\.code\s*\(out_vector\[5:0\]\)", wrapper)
    outputs = [ports[("out", bit)] for bit in (8, 7, 6)]
    assert tuple(outputs) + tuple(f"code{bit}" for bit in range(5, -1, -1)) == \
        testbench.LOGIC_OUTPUTS
    given, taken = bracketed(instance("alogic"))
    assert given == [f"d_{name}" for name in testbench.LOGIC_INPUTS]
    assert taken == [f"d_{name}" for name in testbench.LOGIC_OUTPUTS]


def test_bridges_state_thresholds_delays_and_edges():
    text = testbench.logic(RESET_NS, ARM_NS)
    assert "in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p" in text
    assert "t_rise=100p t_fall=100p" in text
    assert re.search(r"d_cosim\(simulation=\"[^\"]+\" delay=100p\)", text)
    assert "clk_delay=1000p" in text


def test_library_path_is_absolute_in_the_repository():
    found = re.search(r'simulation="([^"]+)"', testbench.logic(RESET_NS, ARM_NS))
    assert found.group(1) == str(testbench.LOGIC_LIBRARY)
    assert testbench.LOGIC_LIBRARY.is_absolute()
    assert testbench.LOGIC_LIBRARY.parent == testbench.ROOT / "build" / "rtl"


def test_code_and_hold_reach_the_macro_through_100_ohm():
    _, driven = bracketed(instance("alogic_out"))
    resistors = {fields[2]: fields for fields in deck_lines() if fields and fields[0].startswith("r")}
    for name in ("code0", "code5", "hold"):
        assert f"{name}_pin" in driven
        assert resistors[name][1] == f"{name}_pin" and float(resistors[name][3]) == 100
    assert "done" in driven and "range_err" in driven
    assert "done" not in resistors and "range_err" not in resistors


def test_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(testbench, "LOGIC_LIBRARY", tmp_path / "rudq_ctrl_cosim.so")
    with pytest.raises(Exception):
        testbench.logic(RESET_NS, ARM_NS)


# ----------------------------------------------------------------------------
# Search run in ngspice
# ----------------------------------------------------------------------------
# A bench onset model raises onset at quench's fall when the trial code
# lies above a threshold, as ctrl_cosim.sp does, and clk_ctrl rises 200 ns
# after that.

def search_deck(threshold):
    return f"""rudq_ctrl search through the burst deck's logic
.param vdd=1.8
vvdd     vdd       0  {{vdd}}
vquench  quench    0  pulse(0 {{vdd}} 100n 1n 1n 179n 600n)
vclk     clk_ctrl  0  pulse(0 {{vdd}} 300n 1n 1n 99n 600n)
vpd      pd        0  0
btrial   trial     0  v = ((v(code5)*32 + v(code4)*16 + v(code3)*8 + v(code2)*4
+                        + v(code1)*2 + v(code0)) / {{vdd}} > {threshold} + 0.5) ? {{vdd}} : 0
.model bench_adc adc_bridge(in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p)
.model bench_dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
.model bench_inv d_inverter(rise_delay=10p fall_delay=10p)
.model bench_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
abench   [quench trial] [bench_quench bench_trial] bench_adc
ainv     bench_quench bench_sample bench_inv
asample  bench_trial bench_sample NULL NULL bench_onset NULL bench_dff
aonset   [bench_onset] [onset] bench_dac
{testbench.logic(RESET_NS, ARM_NS)}
.control
set num_threads=1
tran 1n 8u 0 50p
let code = (v(code5) gt 0.9)*32 + (v(code4) gt 0.9)*16 + (v(code3) gt 0.9)*8
+        + (v(code2) gt 0.9)*4 + (v(code1) gt 0.9)*2 + (v(code0) gt 0.9)
let last = length(code) - 1
let code_final = code[last]
let done_final = v(done)[last] gt 0.9
let range_err_final = v(range_err)[last] gt 0.9
meas tran start_at when v(start)=0.9 rise=1
meas tran hold_at when v(hold)=0.9 rise=1
echo "result $&code_final $&done_final $&range_err_final $&start_at $&hold_at"
.endc
.end
"""


def run_search(threshold, folder):
    path = folder / f"search_{threshold}.sp"
    path.write_text(search_deck(threshold))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                          timeout=120, cwd=folder)
    found = re.findall(r"^result (\S+) (\S+) (\S+) (\S+) (\S+)", done.stdout, re.MULTILINE)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    code, finished, range_err, start_at, hold_at = (float(value) for value in found[-1])
    return int(code), bool(finished), bool(range_err), start_at, hold_at


@pytest.mark.parametrize("threshold", [3, 9, 20, 40, 57])
def test_search_ends_on_the_successive_approximation(threshold, tmp_path):
    code, finished, range_err, _, _ = run_search(threshold, tmp_path)
    expected, expected_err, _ = onset.successive_approximation(lambda trial: trial > threshold)
    assert (code, finished, range_err) == (expected, True, expected_err)


def test_start_follows_the_first_clock_edge_after_arming(tmp_path):
    _, _, _, start_at, hold_at = run_search(20, tmp_path)
    # Clock edges reach 0.6 of vdd 600 ps into the 1 ns rise. The edge at
    # 300 ns comes before arming, so start follows the one at 900 ns, and
    # the search starts on the next one; half an output edge is added.
    assert start_at == pytest.approx(900.6e-9 + 10e-12 + 1e-9 + 50e-12, abs=30e-12)
    assert hold_at == pytest.approx(1500.6e-9 + 10e-12 + 100e-12 + 50e-12, abs=30e-12)
