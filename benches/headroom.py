"""Headroom bench: Vce of every HBT in the channel, in held data states over the codes and while switching."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix import bench, netlist  # noqa: E402
from sugrix.prbs import prbs7  # noqa: E402

# the code ends in an order that moves one arm at a time, and the pairs also sent at speed
ENDS = [(0, 0), (0, 31), (31, 31), (31, 0)]
CROSSED = [(0, 31), (31, 0)]
SEGMENT = 1e-9
PERIOD = 40e-12
CLOCK_EDGE = 15e-12
# bits clocked in to leave the encoder in an outer state, then the middle, then the other outer state
STATE_BURSTS = [[1, 1, 1], [0], [1]]
SPEED_BITS = 24
SPEED_SETTLE = 2e-9


def code_points():
    """Every code of both arms at the trimmed mod code (slot 0), and the code ends at its neighbours.

    Each step moves as few bias bits as it can, since every bit that switches costs ngspice more
    points. The codes of both arms run in Gray order, and each group of states runs backwards
    after half toggles, so that toggle moves nothing else.
    """
    gray = [(index ^ (index >> 1),) * 2 for index in range(32)]
    groups = [(-1, ENDS), (0, CROSSED[:1] + gray + CROSSED[1:]), (1, ENDS[1:] + ENDS[:1])]
    found = []
    for shift, pairs in groups:
        found += [(shift, 0, *pair) for pair in pairs] + [(shift, 1, *pair) for pair in reversed(pairs)]
    return found


def slot_levels(setting, shift, code_p, code_n, half=0, hold=1):
    """Register levels with the mod code left as a shift from the trimmed code, kept under 'shift'."""
    return bench.control_levels(setting, 0, code_p, code_n, half=half, hold=hold) | {"shift": shift}


class Timeline:
    """Register states, data clock and data of the headroom transient, built in time order."""

    def __init__(self, first):
        self.now = bench.WARMUP
        self.starts, self.states = [0.0], [first]
        self.clock = [0.0, 0]
        self.data = [0.0, 0]
        self.samples = []
        self.windows = []
        self.bursts = []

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
            change = moment - PERIOD / 2 + bench.DATA_SKEW
            self.data += [change, self.data[-1], change + CLOCK_EDGE, bit]
            self.clock += [moment, 0, moment + CLOCK_EDGE, 1, moment + PERIOD / 2, 1, moment + PERIOD / 2 + CLOCK_EDGE, 0]
        self.now = start + len(bits) * PERIOD
        self.bursts.append((start - PERIOD, self.now + PERIOD))
        if label:
            self.windows.append((start + 2 * PERIOD, self.now, label))
        self.now += PERIOD

    def clock_high(self, label):
        """The clock stopped in its high phase, as a wake-up may find it. The data is a 1 then,
        so the precoder does not toggle and the next burst finds the state it expects."""
        self.data += [self.now - PERIOD, self.data[-1], self.now - PERIOD + CLOCK_EDGE, 1]
        self.clock += [self.now, 0, self.now + CLOCK_EDGE, 1]
        self.now += SEGMENT
        self.samples.append((self.now - 0.05 * SEGMENT, label))
        self.clock += [self.now, 1, self.now + CLOCK_EDGE, 0]
        self.now += PERIOD

    def waveforms(self):
        """PWL points of the registers but the mod bits, the data clock and the data, for the deck.

        ngspice keeps only 200 numbers of an altered vector, so these long waveforms go into the
        deck, and only the mod bits, which change a few times, are altered once the trim is done.
        """
        points = {name: bench.steps(self.starts, self.states, name) for name in bench.CONTROLS[4:]}
        high, low = -0.15, -0.45
        for name, values in (("clockp", self.clock), ("clockn", _inverse(self.clock)),
                             ("datap", self.data), ("datan", _inverse(self.data))):
            levels = [low + (high - low) * value if index % 2 else value for index, value in enumerate(values)]
            points[name] = levels + [levels[-2] + 1.0, levels[-1]]
        return points

    def mod_bits(self, setting, session, modcode):
        """The mod code of each state, from the trimmed code and the state's shift."""
        states = []
        for state in self.states:
            mod = max(0, min(15, modcode + state["shift"]))
            states.append({name: bit * setting.vlogic for name, bit in zip(bench.CODES[:4], bench.bits_of(mod, 4))})
        bench.schedule(session, self.starts, states)


def _inverse(values):
    return [1 - value if index % 2 else value for index, value in enumerate(values)]


def deck(setting, probes, waveforms):
    lines = bench.supplies()
    for name, node in (("clock", "clkin"), ("data", "din")):
        for side in "pn":
            points = " ".join(map(bench.instant, waveforms[name + side]))
            lines += [f"v{name}{side} {name}{side}_open vdd pwl({points})", f"r{name}{side} {name}{side}_open {node}{side} 50"]
    lines += bench.registers(bench.CONTROLS, waveforms)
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

    # held states over the codes: hold first, then the three data states with the clock stopped low
    timeline = Timeline(slot_levels(setting, 0, 0, 0))
    for block in range(4):
        if block:
            timeline.burst(STATE_BURSTS[block - 1])
        for shift, half, code_p, code_n in code_points():
            timeline.hold(slot_levels(setting, shift, code_p, code_n, half=half, hold=int(block == 0)),
                          (block, shift, half, code_p, code_n, "clock low"))
        timeline.clock_high((*timeline.samples[-1][1][:5], "clock high"))

    # data at speed with half raised, each arm at both code ends
    bits = prbs7(SPEED_BITS, 0x35)
    for code_p, code_n in CROSSED:
        timeline.hold(slot_levels(setting, 0, code_p, code_n, half=1, hold=0), None)
        timeline.now += SPEED_SETTLE - SEGMENT
        timeline.samples.pop()
        timeline.burst(bits, (4, 0, 1, code_p, code_n, "data at 25 Gb/s"))

    session = setting.session("headroom", deck(setting, probes, timeline.waveforms()))
    # the trim's staircase ends long before the first clock burst of the deck's own waveforms
    modcode, _, _, _ = bench.trim_mod_code(setting, session, lambda: None)
    if bench.segment_ends(len(bench.TRIM_MODS) + 1)[1][-1] > timeline.clock[2] - 1e-9:
        raise RuntimeError("the trim overlaps the headroom sweep's first clock burst")
    session.reset()
    timeline.mod_bits(setting, session, modcode)
    session.transient(SEGMENT / 20, timeline.now, SEGMENT / 10)

    bench.keep(session, "sweep.txt", ["time", "v(outp)", "v(outn)"])
    times = session.vector("time")
    print(f"# time points of the sweep: {len(times)}")
    bursting = sum(np.count_nonzero((times >= start) & (times < stop)) for start, stop in timeline.bursts)
    burst_seconds = sum(session.seconds(start, stop) for start, stop in timeline.bursts)
    print(f"# held states: {len(times) - bursting} time points in {session.seconds(0, timeline.now) - burst_seconds:.0f} s,"
          f" bursts: {bursting} in {burst_seconds:.0f} s")
    volts = {probe: session.vector(f"v({probe})") for probe in probes}
    differential = session.vector("v(outp)") - session.vector("v(outn)")

    def level(node, moments=None, inside=None):
        values = np.zeros(len(times)) if node == "0" else volts[node]
        return np.interp(moments, times, values) if moments is not None else values[inside]

    moments = np.array([moment for moment, _ in timeline.samples])
    labels = [label for _, label in timeline.samples]
    held = np.array([level(collector, moments) - level(emitter, moments) for _, (collector, _, emitter, *_) in hbts])

    # how far each held Vce still moves over the last fifth of its segment
    earlier = moments - 0.2 * SEGMENT
    drift = np.abs(held - np.array([level(collector, earlier) - level(emitter, earlier) for _, (collector, _, emitter, *_) in hbts]))
    device, state = np.unravel_index(drift.argmax(), drift.shape)
    print(f"# held Vce moving by over 1 mV in the last 0.2 ns: {np.count_nonzero(drift.max(axis=0) > 1e-3)} of {len(moments)} states,"
          f" most {drift.max() * 1e3:.1f} mV at {hbts[device][0]} in {labels[state]}")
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
        value, device, (block, shift, half, code_p, code_n, clock) = results[key]
        mod = max(0, min(15, modcode + shift))
        print(f"# vce {key} {value:.4f} V at {device}, {names[block]}, mod {mod}, half {half}, codes {code_p}/{code_n}, {clock}")
    bench.figure("modcode", modcode)
    bench.figure("vce_min_v", results["min"][0])
    bench.figure("vce_max_v", results["max"][0])
    bench.figure("held_drift_mv", drift.max() * 1e3)
    bench.figure("states", len(timeline.samples))
    bench.figure("hbts", len(hbts))


if __name__ == "__main__":
    main()
