"""Wake-up bench: calibration of both arms on transistors, logic included, then the level in data."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix import bench  # noqa: E402

ENABLE = 4e-9
CAL_PERIOD = 10e-9
WINDOW = 150e-9
DATA_PERIOD = 1e-9
PATTERN_REPEATS = 2
SETTLED = 5e-3


def logic_netlist():
    path = bench.ROOT / "build" / "bias_cal.spice"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing: run 'make logic' first")
    return [f'.include "{path}"']


def transient(setting, modcode, target_p, target_n):
    data_start = ENABLE + WINDOW
    # pattern 0 1 0 1 gives the encoder states 0, +1, 0, -1
    pattern = [0, 1] * (2 * PATTERN_REPEATS + 3)
    stop = data_start + len(pattern) * DATA_PERIOD
    times, levels = bench.edges(data_start - DATA_PERIOD / 2, DATA_PERIOD, pattern)
    high, low = -0.15, -0.45
    half = DATA_PERIOD / 2 - 15e-12
    lines = bench.supplies(ramp=True)
    lines += bench.differential_source("data", "dinp", "dinn", times, levels)
    lines += [f"vclockp clockp_open vdd pulse({low} {high} {data_start:.4e} 15p 15p {half:.4e} {DATA_PERIOD:.4e})",
              "rclockp clockp_open clkinp 50",
              f"vclockn clockn_open vdd pulse({high} {low} {data_start:.4e} 15p 15p {half:.4e} {DATA_PERIOD:.4e})",
              "rclockn clockn_open clkinn 50"]
    lines += [f"vcalclk calclk_open 0 pulse(0 {{vlogic}} 5n 100p 100p {CAL_PERIOD / 2 - 100e-12:.4e} {CAL_PERIOD:.4e})",
              "rcalclk calclk_open calclk 100",
              f"ven en_open 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + 100e-12:.4e} {{vlogic}})", "ren en_open en 100"]
    lines += bench.logic_sources("mod", modcode, 4)
    lines += bench.static_reference(target_p, "p") + bench.static_reference(target_n, "n")
    lines.append("xdut dinp dinn clkinp clkinn outp outn refp refn calclk en mod0 mod1 mod2 mod3 done"
                 " iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vcc vlogic 0 sugrix")
    lines += logic_netlist()
    lines += [f".tran 10p {stop:.4e} 0 50p uic", ".save v(outp) v(outn) v(done) v(en)",
              ".control", "run", "wrdata levels.txt v(outp) v(outn) v(done) v(en)", ".endc"]
    setting.run("wakeup", setting.deck("* sugrix wake-up", *lines))
    data = bench.read_columns(setting.folder / "wakeup" / "levels.txt")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data_start


def crossing(times, values, level):
    above = np.nonzero(values > level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return times[0]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + share * (times[index] - times[index - 1])


def settled_since(times, values, start, end):
    """Last time in start..end that the level was more than 5 mV from its value at end."""
    inside = (times >= start) & (times <= end)
    final = np.interp(end, times, values)
    away = np.nonzero(inside & (np.abs(values - final) > SETTLED))[0]
    return times[away[-1]] if len(away) else start


def main():
    parser = argparse.ArgumentParser(description="wake-up bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--target", type=float, default=660)
    args = parser.parse_args()
    setting = bench.Setting(args.corner)
    target_p = setting.parameter("target_mv", args.target)
    target_n = setting.parameter("target_n_mv", target_p)

    modcode, _, _ = bench.trim_mod_code(setting)
    times, outp, outn, done, enable, data_start = transient(setting, modcode, target_p, target_n)

    enabled = crossing(times, enable, setting.vlogic / 2)
    finished = crossing(times, done, setting.vlogic / 2)
    if enabled is None or finished is None:
        raise RuntimeError("en or done never rose")
    quiet = data_start - 1e-9
    settled = max(settled_since(times, arm, enabled, quiet) for arm in (outp, outn))
    # The window closes 150 ns after en, half of the 300 ns allowed, to bound CPU time.
    # A slower calibration therefore fails here rather than being measured.
    if finished > quiet or settled > quiet - 2e-9:
        raise RuntimeError(f"calibration did not finish within {WINDOW * 1e9:.0f} ns of en")

    window = (times >= data_start + 2 * 2 * DATA_PERIOD) & (times <= data_start + (2 + 2 * PATTERN_REPEATS) * 2 * DATA_PERIOD)
    errors = []
    for arm, target in ((outp, target_p), (outn, target_n)):
        mean = np.trapezoid(arm[window], times[window]) / (times[window][-1] - times[window][0])
        errors.append(abs(mean - (setting.vcc - target / 1000)))

    bench.figure("modcode", modcode)
    bench.figure("cal_time_ns", (max(finished, settled) - enabled) * 1e9)
    bench.figure("done_ns", (finished - enabled) * 1e9)
    bench.figure("cal_error_mv", max(errors) * 1e3)
    bench.figure("cal_error_p_mv", errors[0] * 1e3)
    bench.figure("cal_error_n_mv", errors[1] * 1e3)


if __name__ == "__main__":
    main()
