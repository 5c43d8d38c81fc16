"""Wake-up bench: calibration of both arms on transistors, the logic as gates by default, then the level in data."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix import bench  # noqa: E402

ENABLE = 4e-9
CAL_PERIOD = 10e-9
FIRST_CAL_EDGE = 5e-9
CAL_EDGE = 100e-12
# bias_cal raises done on the twelfth calibration clock edge after en
DONE_EDGE = 12
DATA_PERIOD = 1e-9
PATTERN = [0, 1, 0, 1]
PATTERNS = 2
# bits for the pattern to reach the adder before the first window
LEAD_BITS = 2
SETTLED = 5e-3
TRIM_CLOCK = 4e-9
TRIAL_EDGES = 7


def logic_netlist(setting):
    """bias_cal as XSPICE gates, or with logic_cells set as the standard cells on transistors."""
    name = "bias_cal.spice" if setting.parameter("logic_cells", 0) else "bias_cal_xspice.spice"
    path = bench.ROOT / "build" / name
    if not path.is_file():
        raise RuntimeError(f"{path} is missing: run 'make logic' first")
    return [f'.include "{path}"']


def data_start():
    """The data clock starts 2.25 ns after done's edge, which keeps its corners 250 ps off the
    calibration clock's. A PWL and a pulse place a shared corner by different sums."""
    return FIRST_CAL_EDGE + (DONE_EDGE - 1) * CAL_PERIOD + 2.25e-9


def deck(setting, target_p, target_n):
    start = data_start()
    # pattern 0 1 0 1 gives the encoder states 0, +1, 0, -1
    bits = PATTERN * (PATTERNS + 1)
    times, levels = bench.data_edges(start, DATA_PERIOD, bits)
    lines = bench.supplies()
    lines += bench.differential_source("data", "dinp", "dinn", times, levels)
    lines += bench.clock_source(DATA_PERIOD, start)
    lines += ["vcalclk calclk_open 0 pwl(0 0 1 0)", "rcalclk calclk_open calclk 100",
              f"ven en_open 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + 100e-12:.4e} {{vlogic}})", "ren en_open en 100"]
    lines += bench.registers(bench.CODES[:4])
    lines += bench.static_reference(target_p, "p") + bench.static_reference(target_n, "n")
    lines += bench.start_state("xdut.xanalog.yp")
    lines.append("xdut dinp dinn clkinp clkinn outp outn refp refn calclk en mod0 mod1 mod2 mod3 done"
                 " iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vcc vlogic 0 sugrix")
    lines += logic_netlist(setting)
    lines.append(".save v(outp) v(outn) v(done) v(en) v(xdut.bp3) v(xdut.bp4) v(xdut.bn3) v(xdut.bn4)")
    return setting.deck("* sugrix wake-up", *lines)


def calibration_clock(session, edges_at, vlogic):
    """The calibration clock, low but for a rising edge at each moment given and a 50 % high time."""
    points = [0.0, 0.0]
    # times on a whole picosecond, whose short numbers keep the alter within ngspice's command length
    edges_at = [round(moment * 1e12) / 1e12 for moment in edges_at]
    for moment, following in zip(edges_at, list(edges_at[1:]) + [None]):
        high_time = round((following - moment) * 1e12) / 2e12 if following else CAL_PERIOD / 2
        points += [moment, 0.0, moment + CAL_EDGE, vlogic, moment + high_time, vlogic, moment + high_time + CAL_EDGE, 0.0]
    points += [points[-2] + 1.0, 0.0]
    session.alter("vcalclk", "pwl", points)


def trim(setting, session, mods=bench.TRIM_MODS):
    """The DC trim rule on this circuit. en is high and the calibration clock still, so bias_cal
    holds both codes at 0 under hold while the mod code steps. Seven clock edges then take it to
    its first trial, code 16 on both arms, at mod code 8."""
    session.reset()
    bench.stop_clock(session)
    states = [{name: bit * setting.vlogic for name, bit in zip(bench.CODES[:4], bench.bits_of(mod, 4))}
              for mod in list(mods) + [bench.TRIM_BIAS_MOD]]
    starts, ends = bench.segment_ends(len(mods))
    trial_start = ends[-1] + 0.05 * bench.TRIM_SEGMENT
    trial_edges = [trial_start + TRIM_CLOCK * (index + 0.5) for index in range(TRIAL_EDGES)]
    ends.append(trial_edges[-1] + TRIM_CLOCK / 2 + bench.TRIM_SEGMENT)
    bench.schedule(session, starts + [trial_start], states)
    calibration_clock(session, trial_edges, setting.vlogic)
    session.transient(bench.TRIM_SEGMENT / 30, ends[-1] + 0.1 * bench.TRIM_SEGMENT, bench.STEP_LIMIT)

    levels = bench.sample(session, ["v(outp)", "v(outn)"], ends)
    print(f"# time points of the trim: {len(session.vector('time'))}")
    bench.keep(session, "trim.txt", ["time", "v(outp)", "v(outn)", "v(xdut.bp4)", "v(xdut.bn4)"])
    codes = bench.sample(session, ["v(xdut.bp4)", "v(xdut.bp3)", "v(xdut.bn4)", "v(xdut.bn3)"], [ends[-2], ends[-1]])
    expected = np.array([[0, 0, 0, 0], [1, 0, 1, 0]])
    if np.any((codes > setting.vlogic / 2) != expected):
        raise RuntimeError(f"bias_cal did not hold code 0 and then try code 16 during the trim: {codes.round(3).tolist()}")
    code, swings, rbts, _ = bench.choose_mod_code(setting, levels, mods)
    return code, swings, rbts


def crossing_after(times, values, level, after):
    """First rising crossing of level after a moment."""
    above = np.nonzero((values > level) & (times > after))[0]
    if len(above) == 0:
        return None
    index = above[0]
    if times[index - 1] <= after:
        return times[index]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + share * (times[index] - times[index - 1])


def window_mean(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    return np.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0])


def main():
    parser = argparse.ArgumentParser(description="wake-up bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--target", type=float, default=660)
    parser.add_argument("--folder", help="run folder, for runs by hand")
    parser.add_argument("--seed", type=int, help="mismatch sample, for runs by hand")
    parser.add_argument("--full-trim", action="store_true", help="trim on all 16 mod codes, not on code 0 and each single bit")
    parser.add_argument("--trim-only", action="store_true", help="stop after the trim and print its code and swings")
    args = parser.parse_args()
    setting = bench.Setting(args.corner, args.folder, args.seed)
    target_p = setting.parameter("target_mv", args.target)
    target_n = setting.parameter("target_n_mv", target_p)

    session = setting.session("wakeup", deck(setting, target_p, target_n))
    # XSPICE devices make ngspice cut trtol from its default of 7 to 1 for the whole circuit.
    # Keep 7, so that the analog part steps as it did with the logic on transistors.
    session.command("set xtrtol=7")
    modcode, swings, _ = trim(setting, session, bench.FULL_TRIM_MODS if args.full_trim else bench.TRIM_MODS)
    trim_seconds = session.seconds(0, session.stop)
    if args.trim_only:
        bench.figure("modcode", modcode)
        print("# swings of mod codes 0 to 15: " + " ".join(f"{swing:.4f}" for swing in swings))
        return

    # wake-up from cold rails, the data clock still until done
    start = data_start()
    stop = start + (LEAD_BITS + PATTERNS * len(PATTERN)) * DATA_PERIOD + 0.2e-9
    edges_at = [FIRST_CAL_EDGE + CAL_PERIOD * index for index in range(int((stop - FIRST_CAL_EDGE) / CAL_PERIOD) + 1)]
    session.reset()
    calibration_clock(session, edges_at, setting.vlogic)
    bench.hold_steady(session, {name: bit * setting.vlogic for name, bit in zip(bench.CODES[:4], bench.bits_of(modcode, 4))})
    bench.run_clock(session, DATA_PERIOD, start)
    session.transient(10e-12, stop, bench.STEP_LIMIT)
    bench.keep(session, "levels.txt", ["time", "v(outp)", "v(outn)", "v(done)", "v(en)"])
    times = session.vector("time")
    outp, outn = session.vector("v(outp)"), session.vector("v(outn)")
    done, enable = session.vector("v(done)"), session.vector("v(en)")

    enabled = crossing_after(times, enable, setting.vlogic / 2, 0.0)
    finished = None if enabled is None else crossing_after(times, done, setting.vlogic / 2, enabled)
    if enabled is None or finished is None:
        raise RuntimeError("en or done never rose")
    if finished > start - 0.2e-9:
        raise RuntimeError(f"done rose at {finished * 1e9:.1f} ns, after the data clock started at {start * 1e9:.1f} ns")

    # level in data, in whole pattern periods once the pattern has reached the adder
    span = len(PATTERN) * DATA_PERIOD
    first = start + LEAD_BITS * DATA_PERIOD
    errors, settled = [], finished
    for arm, target in ((outp, target_p), (outn, target_n)):
        means = [window_mean(times, arm, first + span * index, first + span * (index + 1)) for index in range(PATTERNS)]
        errors.append(abs(np.mean(means[1:]) - (setting.vcc - target / 1000)))
        away = [index for index, mean in enumerate(means) if abs(mean - means[-1]) > SETTLED]
        if away:
            settled = max(settled, first + span * (away[-1] + 1))
    if settled > first + span * (PATTERNS - 1) - span / 2:
        raise RuntimeError("an arm's level in data did not settle within 5 mV before the last pattern")

    phases = [(0, enabled), (enabled, finished), (finished, stop)]
    print("# time points before en, calibrating, in data: " + ", ".join(str(np.count_nonzero((times >= first) & (times < last))) for first, last in phases))
    print("# seconds in trim, before en, calibrating, in data: " + ", ".join(f"{seconds:.0f}" for seconds in [trim_seconds] + [session.seconds(*phase) for phase in phases]))
    bench.figure("modcode", modcode)
    bench.figure("cal_time_ns", (max(finished, settled) - enabled) * 1e9)
    bench.figure("done_ns", (finished - enabled) * 1e9)
    bench.figure("cal_error_mv", max(errors) * 1e3)
    bench.figure("cal_error_p_mv", errors[0] * 1e3)
    bench.figure("cal_error_n_mv", errors[1] * 1e3)


if __name__ == "__main__":
    main()
