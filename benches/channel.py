"""Channel bench: PRBS7 through the whole channel at one corner, eye and errors at the EAM."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix import bench, eye, trim  # noqa: E402
from sugrix.prbs import prbs7  # noqa: E402

LEAD = 20
JUDGED = 127
TAIL = 10
BIAS_CODE = 16
# the blocks take about 20 ns to bias up from cold rails
START = 22e-9


def stream():
    return np.concatenate((prbs7(LEAD, 0x35), prbs7(JUDGED + TAIL)))


def deck(setting, gbps):
    period = 1e-9 / gbps
    times, levels = bench.data_edges(START, period, stream())
    lines = bench.supplies()
    lines += bench.differential_source("data", "dinp", "dinn", times, levels)
    lines += bench.clock_source(period, START)
    lines += bench.registers(bench.CONTROLS)
    lines += ["vcalclk calclk 0 dc 0"]
    lines += bench.static_reference(660, "p") + bench.static_reference(660, "n")
    lines += bench.start_state("xdut.yp")
    lines.append(bench.analog_instance())
    lines.append(".save v(outp) v(outn) v(eamp) v(eamn) i(vvdd) i(vvcc) i(vvlogic)")
    return setting.deck("* sugrix channel", *lines)


def transient(setting, session, modcode, gbps, codes, half):
    """PRBS7 at speed with the chosen codes. Returns the stream, its timing, the EAM waveform and the power."""
    period = 1e-9 / gbps
    bits = stream()
    stop = START + len(bits) * period
    session.reset()
    bench.run_clock(session, period, START)
    bench.hold_steady(session, bench.control_levels(setting, modcode, *codes, half=half, hold=0))
    session.transient(5e-12, stop, 20e-12)

    times = session.vector("time")
    volts = session.vector("v(eamp)") - session.vector("v(eamn)")
    phases = [(0, START), (START, stop)]
    print("# power-up, PRBS: " + ", ".join(f"{np.count_nonzero((times >= first) & (times < last))} time points"
                                           f" in {session.seconds(first, last):.0f} s" for first, last in phases))
    window = (START + LEAD * period, stop)
    power = -sum(bench.mean_current(session, source, *window) * rail
                 for source, rail in (("vvdd", setting.vdd), ("vvcc", setting.vcc), ("vvlogic", setting.vlogic)))
    return bits, period, times, volts, power


def plot(path, times, volts, period, result, corner, netlist):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    phase = np.mod(times - START - result.delay + period / 2, 2 * period)
    keep = times > START + LEAD * period
    axes.plot(phase[keep] * 1e12, volts[keep], ",", color="tab:blue", alpha=0.6)
    axes.set_xlabel("time in two bits (ps)")
    axes.set_ylabel("differential EAM voltage (V)")
    axes.set_title(f"Sugrix eye at the EAM, {corner}, {netlist}", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="channel bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--plot")
    parser.add_argument("--extracted", nargs="*", default=[], metavar="BLOCK",
                        help="by hand, blocks simulated from build/extracted/BLOCK.spice, written by signoff extract")
    parser.add_argument("--full-trim", action="store_true",
                        help="by hand, the trim holds all 16 mod codes rather than code 0 and each single bit")
    parser.add_argument("--trim-only", action="store_true", help="by hand, stop after the trim")
    parser.add_argument("--gbps", type=float, help="data rate, by hand (default 25, or SIGNOFF_GBPS)")
    parser.add_argument("--folder", help="run folder, for runs by hand")
    args = parser.parse_args()
    setting = bench.Setting(args.corner, args.folder, extracted=args.extracted)
    gbps = args.gbps or setting.parameter("gbps", 25)

    session = setting.session("channel", deck(setting, gbps))
    def quiet():
        bench.stop_clock(session)
        bench.hold_data(session)

    mods = bench.FULL_TRIM_MODS if args.full_trim else bench.TRIM_MODS
    modcode, swings, scales, levels = bench.trim_mod_code(setting, session, quiet, mods)
    bench.figure("modcode", modcode)
    # the output's step per bias code, which is not Rbt (trim.step_transresistance)
    bench.figure("bias_step_p_mv", scales[0] * trim.BIAS_STEP * 1e3)
    bench.figure("bias_step_n_mv", scales[1] * trim.BIAS_STEP * 1e3)
    bench.figure("trimmed_swing_v", swings[modcode])
    if args.full_trim:
        rows = list(bench.TRIM_MODS) + [16]
        bench.figure("modcode_from_bits", bench.choose_mod_code(setting, levels[rows], bench.TRIM_MODS)[0])
    if args.trim_only:
        return

    # bias codes at mid scale, or those a calibration to bias_target_mv would choose
    target = setting.parameter("bias_target_mv", 0)
    codes, half = ((BIAS_CODE, BIAS_CODE), 0) if target == 0 else (bench.calibrated_codes(setting, modcode, target, levels), 1)
    bits, period, times, volts, power = transient(setting, session, modcode, gbps, codes, half)
    result = eye.measure(times, volts, bits, period, LEAD, START, JUDGED, 8 * period)
    # a shut or misordered eye has no middle level to place, and its rows then go unmeasured
    try:
        level = eye.middle(times, volts, bits, period, LEAD, START, JUDGED, result)
    except ValueError as error:
        print(f"# no middle-level figures: {error}")
        level = None

    bench.figure("bias_code_p", codes[0])
    bench.figure("bias_code_n", codes[1])
    bench.figure("errors", result.errors)
    bench.figure("bits", result.bits)
    bench.figure("eye_upper_pct", result.upper_pct)
    bench.figure("eye_lower_pct", result.lower_pct)
    bench.figure("swing_vpp", result.swing)
    if level:
        bench.figure("middle_offset_pct", level.offset_pct)
        bench.figure("middle_ripple_pct", level.ripple_pct)
        bench.figure("middle_runs", level.runs)
        bench.figure("open_share_pct", level.open_share_pct)
    if np.isfinite(result.crossing_pct):
        bench.figure("crossing_error_pct", result.crossing_pct)
    bench.figure("power_mw", power * 1e3)
    bench.figure("latency_ps", result.delay * 1e12)
    if args.plot:
        netlist = "core extracted" if args.extracted else "schematic"
        plot(args.plot, times, volts, period, result, setting.corner, netlist)


if __name__ == "__main__":
    main()
