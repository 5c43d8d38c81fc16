"""Headroom bench: Vce of every HBT in the channel, in held data states over the codes and while switching."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix import bench, netlist  # noqa: E402
from sugrix.prbs import prbs7  # noqa: E402

ENDS = [(0, 0), (31, 31), (0, 31), (31, 0)]
SEGMENT = 2e-9
PERIOD = 40e-12
CLOCK_EDGE = 15e-12
# bits clocked in to leave the encoder in an outer state, then the middle, then the other outer state
STATE_BURSTS = [[1, 1, 1], [0], [1]]
SPEED_BITS = 24
SPEED_SETTLE = 2e-9


def code_points(modcode):
    """Every code of both arms at the trimmed mod code, and the code ends at its neighbours."""
    found = []
    for mod in sorted({max(0, min(15, modcode + shift)) for shift in (-1, 0, 1)}):
        pairs = [(code, code) for code in range(32)] + ENDS[2:] if mod == modcode else ENDS
        found += [(mod, half, code_p, code_n) for half in (0, 1) for code_p, code_n in pairs]
    return found


class Timeline:
    """Register states, data clock and data of the headroom transient, built in time order."""

    def __init__(self, first):
        self.now = bench.WARMUP
        self.starts, self.states = [0.0], [first]
        self.clock = [0.0, 0]
        self.data = [0.0, 0]
        self.samples = []
        self.windows = []

    def hold(self, levels, label):
        if levels != self.states[-1]:
            self.starts.append(self.now)
            self.states.append(levels)
        self.now += SEGMENT
        self.samples.append((self.now - 0.05 * SEGMENT, label))

    def burst(self, bits, label=None):
        """Clock bits in at speed, data changing on the falling edge, and stop with the clock low."""
        start = self.now
        for index, bit in enumerate(bits):
            moment = start + index * PERIOD
            self.data += [moment - PERIOD / 2, self.data[-1], moment - PERIOD / 2 + CLOCK_EDGE, bit]
            self.clock += [moment, 0, moment + CLOCK_EDGE, 1, moment + PERIOD / 2, 1, moment + PERIOD / 2 + CLOCK_EDGE, 0]
        self.now = start + len(bits) * PERIOD
        if label:
            self.windows.append((start + 2 * PERIOD, self.now, label))
        self.now += PERIOD

    def clock_high(self, label):
        """The clock stopped in its high phase, as a wake-up may find it."""
        self.clock += [self.now, 0, self.now + CLOCK_EDGE, 1]
        self.now += SEGMENT
        self.samples.append((self.now - 0.05 * SEGMENT, label))
        self.clock += [self.now, 1, self.now + CLOCK_EDGE, 0]
        self.now += PERIOD

    def sources(self, session):
        bench.schedule(session, self.starts, self.states)
        high, low = -0.15, -0.45
        for name, values in (("clockp", self.clock), ("clockn", [1 - value if index % 2 else value for index, value in enumerate(self.clock)]),
                             ("datap", self.data), ("datan", [1 - value if index % 2 else value for index, value in enumerate(self.data)])):
            points = [low + (high - low) * value if index % 2 else value for index, value in enumerate(values)]
            points += [points[-2] + 1.0, points[-1]]
            session.command(f"alter @v{name}[pwl] = [ {' '.join(f'{value:.6g}' for value in points)} ]")


def deck(setting, probes):
    lines = bench.supplies()
    for name, node in (("clock", "clkin"), ("data", "din")):
        lines += [f"v{name}p {name}p_open vdd pwl(0 -0.45 1 -0.45)", f"r{name}p {name}p_open {node}p 50",
                  f"v{name}n {name}n_open vdd pwl(0 -0.15 1 -0.15)", f"r{name}n {name}n_open {node}n 50"]
    lines += bench.registers(bench.CONTROLS)
    lines += ["vcalclk calclk 0 dc 0"]
    lines += bench.static_reference(660, "p") + bench.static_reference(660, "n")
    lines += bench.start_state("xdut.yp")
    lines.append(bench.analog_instance())
    lines.append(".save v(outp) v(outn) " + " ".join(f"v({probe})" for probe in probes))
    return setting.deck("* sugrix headroom", *lines)


def main():
    parser = argparse.ArgumentParser(description="headroom bench")
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    setting = bench.Setting(args.corner)

    top = (bench.ROOT / "cells" / "sugrix.spice").read_text()
    hbts = netlist.devices(setting.netlist + "\n" + top, ("xdut", bench.analog_instance().split()[1:-1], "sugrix_analog"), "npn13g2")
    if not hbts:
        raise RuntimeError("no npn13G2 found in the channel's netlist")
    probes = sorted({node for _, (collector, _, emitter, *_) in hbts for node in (collector, emitter) if node != "0"})

    session = setting.session("headroom", deck(setting, probes))
    modcode, _, _, _ = bench.trim_mod_code(setting, session, lambda: None)

    # held states over the codes: hold first, then the three data states with the clock stopped low
    points = code_points(modcode)
    timeline = Timeline(bench.control_levels(setting, modcode, 0, 0, hold=1))
    for block in range(4):
        if block:
            timeline.burst(STATE_BURSTS[block - 1])
        for mod, half, code_p, code_n in points:
            timeline.hold(bench.control_levels(setting, mod, code_p, code_n, half=half, hold=int(block == 0)),
                          (block, mod, half, code_p, code_n, "clock low"))
        timeline.clock_high((block, modcode, 1, 31, 31, "clock high"))

    # data at speed with half raised, each arm at both code ends
    bits = prbs7(SPEED_BITS, 0x35)
    for code_p, code_n in ENDS[2:]:
        timeline.hold(bench.control_levels(setting, modcode, code_p, code_n, half=1, hold=0), None)
        timeline.now += SPEED_SETTLE - SEGMENT
        timeline.samples.pop()
        timeline.burst(bits, (4, modcode, 1, code_p, code_n, "data at 25 Gb/s"))
    session.reset()
    timeline.sources(session)
    session.transient(SEGMENT / 20, timeline.now, SEGMENT / 10)

    times = session.vector("time")
    volts = {probe: session.vector(f"v({probe})") for probe in probes}
    differential = session.vector("v(outp)") - session.vector("v(outn)")

    def level(node, moments=None, inside=None):
        values = np.zeros(len(times)) if node == "0" else volts[node]
        return np.interp(moments, times, values) if moments is not None else values[inside]

    moments = np.array([moment for moment, _ in timeline.samples])
    labels = [label for _, label in timeline.samples]
    held = np.array([level(collector, moments) - level(emitter, moments) for _, (collector, _, emitter, *_) in hbts])
    worst = [(held.min(), *np.unravel_index(held.argmin(), held.shape), "min"), (held.max(), *np.unravel_index(held.argmax(), held.shape), "max")]
    results = {"min": (held.min(), hbts[worst[0][1]][0], labels[worst[0][2]]), "max": (held.max(), hbts[worst[1][1]][0], labels[worst[1][2]])}
    for start, stop, label in timeline.windows:
        inside = (times >= start) & (times <= stop)
        moving = np.array([level(collector, inside=inside) - level(emitter, inside=inside) for _, (collector, _, emitter, *_) in hbts])
        if moving.min() < results["min"][0]:
            results["min"] = (moving.min(), hbts[np.unravel_index(moving.argmin(), moving.shape)[0]][0], label)
        if moving.max() > results["max"][0]:
            results["max"] = (moving.max(), hbts[np.unravel_index(moving.argmax(), moving.shape)[0]][0], label)

    # the three data states must all have been held, or the sweep missed one
    states = []
    hold_level = np.interp(moments[0], times, differential)
    for block in range(1, 4):
        moment = next(moment for moment, label in timeline.samples if label[0] == block)
        states.append(np.interp(moment, times, differential) - hold_level)
    spread = max(states) - min(states)
    if not (max(states) > 0.3 * spread and min(states) < -0.3 * spread and spread > 0.5):
        raise RuntimeError(f"the held data states are not +1, 0 and -1: {np.round(states, 3).tolist()} V from hold")

    names = {0: "hold", 1: "data state A", 2: "data state B", 3: "data state C", 4: "switching"}
    for key in ("min", "max"):
        value, device, (block, mod, half, code_p, code_n, clock) = results[key]
        print(f"# vce {key} {value:.4f} V at {device}, {names[block]}, mod {mod}, half {half}, codes {code_p}/{code_n}, {clock}")
    bench.figure("modcode", modcode)
    bench.figure("vce_min_v", results["min"][0])
    bench.figure("vce_max_v", results["max"][0])
    bench.figure("states", len(timeline.samples))
    bench.figure("hbts", len(hbts))


if __name__ == "__main__":
    main()
