"""The logic's ngspice wrapper through d_cosim."""

import math
import subprocess
from pathlib import Path

import numpy as np

from vcoadc.measure import slip_count
from vcoadc.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 50e-9
FIRST_EDGE = 25e-9
FREQUENCY = 7.3e6
PHASE0 = 0.11
CLOCKS = 100
RELEASE = 212e-9
SAVE_FROM = 0.5e-6


def johnson(index):
    return [1 if (index - k - 1) % 8 < 4 else 0 for k in range(4)]


def sampler_sources():
    """PWL sources of q0..q3 from ideal samplers that answer 3 ns after each edge."""
    level = johnson(math.floor(8 * PHASE0))
    points = {k: [(0.0, level[k])] for k in range(4)}
    for n in range(CLOCKS + 8):
        edge = FIRST_EDGE + n * PERIOD
        new = johnson(math.floor(8 * (PHASE0 + FREQUENCY * (edge + 0.2e-9))))
        for k in range(4):
            if new[k] != level[k]:
                points[k] += [(edge + 3e-9, level[k]), (edge + 3.1e-9, new[k])]
        level = new
    lines = []
    for k in range(4):
        pwl = " ".join(f"{t:.5e} {{{v}*vdd}}" for t, v in points[k])
        lines.append(f"vq{k} q{k} 0 pwl({pwl})")
    return lines


def write_deck(folder, image):
    wrapper = (ROOT / "spice" / "vco_adc_logic.spice").read_text()
    wrapper = wrapper.replace("$ROOT/build/logic/vco_adc_logic.vvp", str(image))
    (folder / "vco_adc_logic.spice").write_text(wrapper)
    stop = FIRST_EDGE + (CLOCKS + 2) * PERIOD
    lines = [
        "Logic wrapper check",
        ".param vdd=1.8",
        ".include vco_adc_logic.spice",
        "vdd vdd 0 {vdd}",
        "vclk clkraw 0 pulse(0 {vdd} 24.95n 0.1n 0.1n 24.9n 50n)",
        "rclk clkraw clk 100",
        f"vrst rst_n 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 0.1e-9:.4e} {{vdd}})",
        "vtest test 0 0",
        *sampler_sources(),
    ]
    for k in range(4):
        amplitude = -0.9 if k % 2 else 0.9
        lines.append(f"vs{k + 1} s{k + 1} 0 sin(0 {amplitude} {FREQUENCY} 0 0 {360 * (PHASE0 - k / 8)})")
    lines += [
        "xlogic clk rst_n test q0 q1 q2 q3 kick dout0 dout1 dout2 vdd 0 vco_adc_logic",
        "ckick kick 0 2f",
        ".control",
        f"tran 0.05n {stop:.4e} 0 0.05n",
        "let vdd = v(vdd)", "let clk = v(clk)", "let kick = v(kick)",
        "let d1 = v(s1)", "let d2 = v(s2)", "let d3 = v(s3)", "let d4 = v(s4)",
        "let dout0 = v(dout0)", "let dout1 = v(dout1)", "let dout2 = v(dout2)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata logic.dat vdd clk kick d1 d2 d3 d4 dout0 dout1 dout2",
        ".endc",
        ".end",
    ]
    (folder / "logic.sp").write_text("\n".join(lines) + "\n")


def test_codes_and_kick_through_d_cosim(tmp_path):
    image = tmp_path / "vco_adc_logic.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    print("compiling the logic")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "vco_adc_logic_cosim",
                    str(ROOT / "spice" / "vco_adc_logic_cosim.sv"), *sources], check=True)
    write_deck(tmp_path, image)

    print("running ngspice")
    result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True,
                            text=True, check=False, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_wrdata(tmp_path / "logic.dat")
    time = data["time"]

    # Check kick from time zero through reset and its release
    kick_during_reset = np.interp([1e-9, 150e-9], time, data["kick"])
    assert np.all(kick_during_reset > 1.7)
    for k in range(3):
        assert np.all(np.interp([1e-9, 20e-9, 150e-9], time, data[f"dout{k}"]) < 0.1)
    assert np.all(data["kick"][time > RELEASE + 2 * PERIOD] < 0.1)

    # Check every settled code against the ring
    settled = time >= SAVE_FROM
    result = slip_count(time[settled], data["clk"][settled], data["vdd"][settled],
                        [data[f"d{k}"][settled] for k in range(1, 5)],
                        [data[f"dout{k}"][settled] for k in range(3)])
    print(result)
    assert result["slips"] == 0
    # The sampling aperture leaves about a third of the 88 intervals unjudged.
    assert result["judged"] > 50
    assert abs(result["mean_code"] - 8 * FREQUENCY / 20e6) < 0.05
