"""Channel bench: PRBS7 through the whole channel at one corner, eye and errors at the EAM."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix import bench, eye  # noqa: E402
from sugrix.prbs import prbs7  # noqa: E402

LEAD = 20
JUDGED = 127
TAIL = 10
BIAS_CODE = 16


def stream():
    return np.concatenate((prbs7(LEAD, 0x35), prbs7(JUDGED + TAIL)))


def transient(setting, modcode, gbps, codes=(BIAS_CODE, BIAS_CODE), half=0):
    period = 1e-9 / gbps
    # rails ramp in 2 ns and the blocks take about 20 ns to bias up from cold
    start = 22e-9
    bits = stream()
    stop = start + len(bits) * period

    # data changes on the clock's falling edge, so the input latch holds it mid-bit
    times, levels = bench.edges(start - period / 2, period, bits)
    lines = bench.supplies(ramp=True)
    lines += bench.differential_source("data", "dinp", "dinn", times, levels)
    high, low = -0.15, -0.45
    lines += [f"vclockp clockp_open vdd pulse({low} {high} {start:.4e} 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
              "rclockp clockp_open clkinp 50",
              f"vclockn clockn_open vdd pulse({high} {low} {start:.4e} 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
              "rclockn clockn_open clkinn 50"]
    lines += ["vhold hold 0 dc 0", f"vhalf half 0 dc {{vlogic*{half}}}", "vpd pd 0 dc 0", "vcalclk calclk 0 dc 0"]
    lines += bench.logic_sources("mod", modcode, 4) + bench.logic_sources("bp", codes[0], 5) + bench.logic_sources("bn", codes[1], 5)
    lines += bench.static_reference(660, "p") + bench.static_reference(660, "n")
    lines.append(bench.analog_instance())
    window = f"from={start + LEAD * period:.4e} to={stop:.4e}"
    lines += [f".tran 5p {stop:.4e} 0 10p uic", ".save v(eamp) v(eamn) i(vvdd) i(vvcc) i(vvlogic)",
              f".meas tran idd avg i(vvdd) {window}", f".meas tran icc avg i(vvcc) {window}",
              f".meas tran ilogic avg i(vvlogic) {window}",
              ".control", "run", "wrdata eam.txt v(eamp)-v(eamn)", ".endc"]
    log = setting.run("channel", setting.deck("* sugrix channel", *lines))
    found = {name: value for name, value in bench.spice.values(log).items() if name in ("idd", "icc", "ilogic")}
    if len(found) != 3:
        raise RuntimeError("a supply-current measure failed")
    power = -(found["idd"] * setting.vdd + found["icc"] * setting.vcc + found["ilogic"] * setting.vlogic)
    data = bench.read_columns(setting.folder / "channel" / "eam.txt")
    return bits, period, start, data[:, 0], data[:, 1], power


def plot(path, times, volts, period, start, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    phase = np.mod(times - start - result.delay + period / 2, 2 * period)
    keep = times > start + LEAD * period
    axes.plot(phase[keep] * 1e12, volts[keep], ",", color="tab:blue", alpha=0.6)
    axes.set_xlabel("time in two bits (ps)")
    axes.set_ylabel("differential EAM voltage (V)")
    axes.set_title("Sugrix eye at the EAM, schematic")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="channel bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--plot")
    args = parser.parse_args()
    setting = bench.Setting(args.corner)
    gbps = setting.parameter("gbps", 25)

    modcode, swings, rbts = bench.trim_mod_code(setting)
    # bias codes at mid scale, or those a calibration to bias_target_mv would choose
    target = setting.parameter("bias_target_mv", 0)
    codes, half = ((BIAS_CODE, BIAS_CODE), 0) if target == 0 else (bench.calibrated_codes(setting, modcode, target), 1)
    bits, period, start, times, volts, power = transient(setting, modcode, gbps, codes, half)
    result = eye.measure(times, volts, bits, period, LEAD, start, JUDGED, 8 * period)

    bench.figure("modcode", modcode)
    bench.figure("bias_code_p", codes[0])
    bench.figure("bias_code_n", codes[1])
    bench.figure("rbt_p_ohm", rbts[0])
    bench.figure("rbt_n_ohm", rbts[1])
    bench.figure("trimmed_swing_v", swings[modcode])
    bench.figure("errors", result.errors)
    bench.figure("bits", result.bits)
    bench.figure("eye_upper_pct", result.upper_pct)
    bench.figure("eye_lower_pct", result.lower_pct)
    bench.figure("swing_vpp", result.swing)
    if np.isfinite(result.crossing_pct):
        bench.figure("crossing_error_pct", result.crossing_pct)
    bench.figure("power_mw", power * 1e3)
    bench.figure("latency_ps", result.delay * 1e12)
    if args.plot:
        plot(args.plot, times, volts, period, start, result)


if __name__ == "__main__":
    main()
