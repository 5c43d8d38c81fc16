"""Shared parts of the channel's command benches: corner, deck, sources, controls and the DC trim."""

import os
import re
from pathlib import Path

import numpy as np

from . import ngshared, spice, trim

ROOT = spice.ROOT
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ["inbuf", "precoder", "encoder", "predriver", "outstage", "comparator"]

# static controls of the analog channel, each from a register standing in the bench
CODES = ["mod0", "mod1", "mod2", "mod3", "bp0", "bp1", "bp2", "bp3", "bp4", "bn0", "bn1", "bn2", "bn3", "bn4"]
CONTROLS = CODES + ["half", "hold", "pd"]

WARMUP = 30e-9
TRIM_SEGMENT = 3e-9
CONTROL_EDGE = 100e-12
TRIM_BIAS_MOD = 8
TRIM_BIAS_HIGH = 16
# code 0 and each single bit of the mod DAC, whose steps add up to every other code
TRIM_MODS = (0, 1, 2, 4, 8)
FULL_TRIM_MODS = tuple(range(16))
# Longer steps into a control or clock edge stopped the trims and the wake-up data phase
# with the kit's self-heating NaN in arm n's comparator (fast_hot_low, slow_hot 420 mV), and
# 200 ps still does with every source corner well apart.
STEP_LIMIT = 50e-12
START_RELEASE = 18e-9
# Data edges trail the clock's falling edges by 1 ps on purpose. ngspice finds a pulse's next
# corner by adding to the present time, so a PWL point meant to meet it can land a hair away,
# and the step after the first of the two collapses ('timestep too small').
DATA_SKEW = 1e-12


class Setting:
    """Where a bench runs: under signoff (its environment) or by hand at a named corner."""

    def __init__(self, corner=None, folder=None, seed=None, extracted=()):
        self.under_signoff = "SIGNOFF_HEADER" in os.environ
        if self.under_signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.seed = os.environ.get("SIGNOFF_SEED") or None
        else:
            self.corner = corner or "typical"
            self.seed = seed
            self.folder = Path(folder or ROOT / "build" / "runs" / "bench" / self.corner)
            self.header = spice.header(self.corner, seed)
            self.netlist = "\n".join(_block_text(name, name in extracted) for name in CELLS)
        self.folder.mkdir(parents=True, exist_ok=True)
        table = spice.corners()[self.corner]
        self.temp = float(os.environ.get("SIGNOFF_TEMP", table["temp"]))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", table["vdd"]))
        self.vcc = float(os.environ.get("SIGNOFF_VCC", table["params"]["vcc"]))
        self.vlogic = float(os.environ.get("SIGNOFF_VLOGIC", table["params"]["vlogic"]))

    def parameter(self, name, default):
        return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))

    def deck(self, title, *parts):
        """A deck: title, the corner's header, the cells, the channel top and the bench's own lines."""
        top = (ROOT / "cells" / "sugrix.spice").read_text()
        fixture = (ROOT / "benches" / "fixture.spice").read_text()
        return "\n".join([title, self.header, self.netlist, f'.include "{STANDARD_CELLS}"', top, fixture, *parts, ".end", ""])

    def session(self, name, deck):
        """The deck loaded into one ngspice session in its own run folder."""
        session = ngshared.Session(self.folder / name)
        session.load(deck)
        return session


def _block_text(name, extracted=False):
    """A block's schematic and estimated wires, or by hand its netlist extracted by signoff extract."""
    if extracted:
        return (ROOT / "build" / "extracted" / f"{name}.spice").read_text()
    return (ROOT / "cells" / f"{name}.spice").read_text() + "\n" + (ROOT / "cells" / "wires" / f"{name}.spice").read_text()


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def analog_instance(name="xdut"):
    return (f"{name} dinp dinn clkinp clkinn outp outn refp refn calclk cmpp cmpn pd hold half {' '.join(CODES)}"
            " iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vcc vlogic 0 sugrix_analog")


def supplies():
    """Rails ramped up from zero, reference mirror and EAM arms. Every transient starts with uic
    from these ramps, because the whole channel's operating point does not converge in ngspice."""
    rails = [("vvdd", "vdd", "vdd", "2n"), ("vvcc", "vcc", "vcc", "2n"), ("vvlogic", "vlogic", "vlogic", "1n"), ("vvmaster", "vmaster", "vdd", "2n")]
    lines = [f"{name} {node} 0 pwl(0 0 {rise} {{{value}}})" for name, node, value, rise in rails]
    # KLU in place of the build's default Sparse 1.3. Only the linear solver changes, and it
    # took a sixth off the channel and headroom runs. KLU breaks .noise, so not in noise decks.
    return lines + [".option itl4=100 klu", "xiref iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vmaster 0 bench_iref",
                    "xeamp outp eamp vcc eam_arm", "xeamn outn eamn vcc eam_arm"]


def registers(names, points=None):
    """Each control from a register: an ideal level through a kit buffer on vlogic, as a flip-flop's output stage."""
    lines = []
    for name in names:
        waveform = " ".join(map(instant, (points or {}).get(name, [0, 0, 1, 0])))
        lines += [f"v{name} {name}_register 0 pwl({waveform})", f"xbuffer_{name} {name} {name}_register vlogic 0 sg13g2_buf_1"]
    return lines


def control_levels(setting, mod, code_p, code_n, half=0, hold=1, pd=0):
    bits = bits_of(mod, 4) + bits_of(code_p, 5) + bits_of(code_n, 5) + [half, hold, pd]
    return {name: bit * setting.vlogic for name, bit in zip(CONTROLS, bits)}


def steps(starts, states, name, edge=CONTROL_EDGE):
    """PWL points of one register whose level states[k][name] holds from starts[k] on."""
    points = [0.0, states[0][name]]
    for moment, before, after in zip(starts[1:], states, states[1:]):
        if after[name] != before[name]:
            points += [moment, before[name], moment + edge, after[name]]
    return points + [points[-2] + 1.0, points[-1]]


def schedule(session, starts, states, names=None):
    """Alter the register sources so that states[k] holds from starts[k] on."""
    for name in names or states[0]:
        session.alter(f"v{name}", "pwl", steps(starts, states, name))


def hold_steady(session, levels):
    schedule(session, [0.0], [levels])


def start_state(node):
    """Sets the precoder's start state. Its toggle flip-flop would otherwise resolve from balance
    as the tails come up, and swap the sub-eyes between runs. The pull is gone before any clock."""
    return [f"iprecoderstart {node} 0 pwl(0 100u {instant(START_RELEASE)} 100u {instant(START_RELEASE + 1e-10)} 0)"]


def segment_ends(count, warmup=WARMUP, segment=TRIM_SEGMENT):
    starts = [0.0] + [warmup + segment * index for index in range(1, count)]
    ends = [warmup + segment * (index + 1) - 0.05 * segment for index in range(count)]
    return starts, ends


def sample(session, names, moments):
    """Node voltages at given moments of the last transient, one row a moment."""
    times = session.vector("time")
    if moments[-1] > times[-1] or moments[0] < times[0]:
        raise ngshared.SimulationError("a sample falls outside the transient")
    return np.array([np.interp(moments, times, session.vector(name)) for name in names]).T


def trim_states(setting, mods=TRIM_MODS):
    """Held states of the trim: each mod code of mods at bias code 0, then code 16 at mod code 8."""
    states = [control_levels(setting, mod, 0, 0) for mod in mods]
    return states + [control_levels(setting, TRIM_BIAS_MOD, TRIM_BIAS_HIGH, TRIM_BIAS_HIGH)]


def choose_mod_code(setting, levels, mods=TRIM_MODS):
    """The trim rule on held levels: rows are the codes of mods at bias code 0, then mod 8 at code 16.

    Returns the code, the swing of every code, both arms' step transresistance and a table of held
    levels with rows for mod codes 0..15 at bias code 0 and a last row for mod 8 at code 16.
    """
    measured = dict(zip(mods, levels[:len(mods)]))
    if sorted(measured) == list(range(16)):
        table = np.array([measured[code] for code in range(16)])
    else:
        table = trim.levels_from_bits(measured)
    table = np.vstack([table, levels[len(mods)]])
    arms = []
    for column in range(2):
        scale = trim.step_transresistance(table[TRIM_BIAS_MOD, column], table[16, column], 0, TRIM_BIAS_HIGH)
        arms.append((scale, list(table[:16, column])))
    code, swings = trim.choose(setting.vcc, arms, 0)
    return code, swings, [scale for scale, _ in arms], table


def trim_mod_code(setting, session, quiet, mods=TRIM_MODS):
    """Mod code for 1.6 Vpp on this circuit and mismatch draw, from a staircase transient under hold.

    quiet() alters the bench's clock so that it stays still. Returns what choose_mod_code does.
    """
    session.reset()
    quiet()
    states = trim_states(setting, mods)
    starts, ends = segment_ends(len(states))
    schedule(session, starts, states)
    session.transient(TRIM_SEGMENT / 30, ends[-1] + 0.1 * TRIM_SEGMENT, STEP_LIMIT)
    levels = sample(session, ["v(outp)", "v(outn)"], ends)
    print(f"# trim: {len(session.vector('time'))} time points, {session.seconds(0, session.stop):.0f} s")
    keep(session, "trim.txt", ["time", "v(outp)", "v(outn)"])
    return choose_mod_code(setting, levels, mods)


def keep(session, name, vectors):
    """Write vectors of the last transient into the run folder, for reading the waveforms."""
    np.savetxt(session.folder / name, np.column_stack([session.vector(vector) for vector in vectors]),
               header=" ".join(vectors), fmt="%.6e")


def calibrated_codes(setting, modcode, target_mv, levels):
    """Bias codes the search would settle on for a target, from the trim's held levels.

    The search keeps a bit while the arm is still above vcc - target, so each arm ends on
    the highest such code, to which half then adds half a step.
    """
    steps = [(levels[TRIM_BIAS_MOD, column] - levels[16, column]) / TRIM_BIAS_HIGH for column in range(2)]
    return [trim.searched_code(levels[modcode, column], steps[column], setting.vcc, target_mv, 31) for column in range(2)]


def differential_source(name, positive, negative, times, levels):
    """A 100 ohm differential source whose open-circuit sides swing 0.15 V and 0.45 V below vdd."""
    high, low = -0.15, -0.45
    points_p = " ".join(f"{instant(time)} {high if level else low}" for time, level in zip(times, levels))
    points_n = " ".join(f"{instant(time)} {low if level else high}" for time, level in zip(times, levels))
    return [f"v{name}p {name}p_open vdd pwl({points_p})", f"r{name}p {name}p_open {positive} 50",
            f"v{name}n {name}n_open vdd pwl({points_n})", f"r{name}n {name}n_open {negative} 50"]


def clock_source(period, start):
    """The data clock, a 100 ohm differential source with 15 ps edges, rising first at start."""
    high, low = -0.15, -0.45
    width = period / 2 - 15e-12
    timing = " ".join(map(instant, (start, 15e-12, 15e-12, width, period)))
    return [f"vclockp clockp_open vdd pulse({low} {high} {timing})",
            "rclockp clockp_open clkinp 50",
            f"vclockn clockn_open vdd pulse({high} {low} {timing})",
            "rclockn clockn_open clkinn 50"]


def run_clock(session, period, start):
    high, low = -0.15, -0.45
    width = period / 2 - 15e-12
    session.alter("vclockp", "pulse", [low, high, start, 15e-12, 15e-12, width, period])
    session.alter("vclockn", "pulse", [high, low, start, 15e-12, 15e-12, width, period])


def stop_clock(session):
    """The data clock held low, as while the link idles or calibrates.

    Every corner of a pulse is a breakpoint, after which ngspice restarts from a tiny step even
    when the level does not move, so the still pulse repeats only after a second."""
    high, low = -0.15, -0.45
    session.alter("vclockp", "pulse", [low, low, 0, 15e-12, 15e-12, 1.0, 2.0])
    session.alter("vclockn", "pulse", [high, high, 0, 15e-12, 15e-12, 1.0, 2.0])


def hold_data(session):
    """The data input held at 0 from the start, so that the stream clocks nothing in during a trim."""
    high, low = -0.15, -0.45
    session.alter("vdatap", "pwl", [0, low, 1.0, low])
    session.alter("vdatan", "pwl", [0, high, 1.0, high])


def instant(moment):
    """A time or level for a deck, exact, as the session's alters write them."""
    return repr(float(moment))


def data_edges(clock_start, period, levels):
    """Breakpoints of a data stream that changes DATA_SKEW after each falling edge of a clock
    that first rises at clock_start, so that the input latch holds each bit mid-bit."""
    return edges(clock_start - period / 2 + DATA_SKEW, period, levels)


def edges(start, period, levels, edge=15e-12, first=0):
    """Breakpoints of a bit stream whose bit k changes at start + k * period with linear edges."""
    times, values, previous = [0.0], [first], first
    for index, level in enumerate(levels):
        moment = start + index * period
        if level != previous:
            times += [moment, moment + edge]
            values += [previous, level]
            previous = level
    return times, values


def static_reference(target_mv, arm):
    """ref through 50 ohm, at vcc less the target, as from a reference DAC."""
    return [f"vref{arm} ref{arm}_open vcc dc {-target_mv / 1000:.6f}", f"rref{arm} ref{arm}_open ref{arm} 50"]


def mean_current(session, source, start, stop):
    times, current = session.vector("time"), session.vector(f"i({source})")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 10:
        raise ngshared.SimulationError(f"too few points of i({source}) between {start} and {stop}")
    return np.trapezoid(current[inside], times[inside]) / (times[inside][-1] - times[inside][0])


def figure(name, value):
    print(f"{name} = {value:.6g}")


def numbers(text):
    return [float(word) for word in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text)]
