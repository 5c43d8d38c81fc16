"""Shared parts of the channel's command benches: corner, netlists, sources, DC trim."""

import os
import re
from pathlib import Path

import numpy as np

from . import spice, trim

ROOT = spice.ROOT
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ["inbuf", "precoder", "encoder", "predriver", "outstage", "comparator"]


class Setting:
    """Where a bench runs: under signoff (its environment) or by hand at a named corner."""

    def __init__(self, corner=None, folder=None, seed=None):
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
            self.netlist = "\n".join(_block_text(name) for name in CELLS)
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

    def run(self, name, deck):
        return spice.run(deck, self.folder / name)


def _block_text(name):
    return (ROOT / "cells" / f"{name}.spice").read_text() + "\n" + (ROOT / "cells" / "wires" / f"{name}.spice").read_text()


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def logic_sources(prefix, code, width):
    """DC sources holding a code at vlogic levels, as a register would."""
    return [f"v{prefix}{bit} {prefix}{bit} 0 dc {{vlogic*{level}}}" for bit, level in enumerate(bits_of(code, width))]


def analog_instance(name="xdut", codes="mod0 mod1 mod2 mod3 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4"):
    return (f"{name} dinp dinn clkinp clkinn outp outn refp refn calclk cmpp cmpn pd hold half {codes}"
            " iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vcc vlogic 0 sugrix_analog")


def supplies(ramp=False):
    """Rails, reference mirror and EAM arms. A ramp powers the channel up from zero for a transient
    started with uic, because the whole channel's operating point does not converge in ngspice."""
    rails = [("vvdd", "vdd", "vdd", "2n"), ("vvcc", "vcc", "vcc", "2n"), ("vvlogic", "vlogic", "vlogic", "1n"), ("vvmaster", "vmaster", "vdd", "2n")]
    lines = [f"{name} {node} 0 " + (f"pwl(0 0 {rise} {{{value}}})" if ramp else f"dc {{{value}}}") for name, node, value, rise in rails]
    return lines + [".option itl4=100"] * ramp + ["xiref iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vmaster 0 bench_iref",
                    "xeamp outp eamp vcc eam_arm", "xeamn outn eamn vcc eam_arm"]


# the driver alone, fed by a stand-in of the encoder's adder, for DC work
DRIVER = [
    ("xpredriver", "sp sn hold drvp drvn pd iref3 vlogic vdd 0", "predriver"),
    ("xoutstage", "drvp drvn outp outn mod0 mod1 mod2 mod3 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 half pd iref4 vlogic vcc 0", "outstage"),
    ("xsensep", "outp refp calclk cmpp pd iref5 vlogic vdd 0", "comparator"),
    ("xsensen", "outn refn calclk cmpn pd iref6 vlogic vdd 0", "comparator"),
]
ADDER_LOAD = 100
ADDER_STATES = {"plus": (0.0, 0.4), "zero": (0.2, 0.2), "minus": (0.4, 0.0), "hold": (0.0, 0.4)}


CONTROLS = ["mod0", "mod1", "mod2", "mod3", "bp0", "bp1", "bp2", "bp3", "bp4", "bn0", "bn1", "bn2", "bn3", "bn4", "half", "hold"]


def driver_state(setting, mod, code_p, code_n, half=0, state="hold"):
    """Levels of the driver's control inputs and adder stand-in for one DC state."""
    low_p, low_n = ADDER_STATES[state]
    levels = dict(zip(CONTROLS, bits_of(mod, 4) + bits_of(code_p, 5) + bits_of(code_n, 5) + [half, int(state == "hold")]))
    levels = {name: level * setting.vlogic for name, level in levels.items()}
    return levels | {"sp": -low_p, "sn": -low_n}


def staircase(setting, name, states, probes, segment=3e-9, edge=100e-12, warmup=30e-9):
    """Settled node voltages of the driver in each state, from one transient.

    The driver's operating point does not converge in ngspice, so each state is held for
    one segment of a transient that starts from ramped rails, and sampled just before its end.
    The first state is held through a warm-up while the blocks bias up from cold.
    Returns one row a state and one column a probe.
    """
    changes = [warmup + segment * index for index in range(len(states))]
    ends = [warmup + segment * (index + 1) - 0.1 * segment for index in range(len(states))]
    stop = ends[-1] + 0.1 * segment
    lines = supplies(ramp=True) + ["vcalclk calclk 0 dc 0", "vpd pd 0 dc 0"]
    for source in [*CONTROLS, "sp", "sn"]:
        points = [f"0 {states[0][source]:.4f}"]
        for moment, before, after in zip(changes[1:], states, states[1:]):
            if after[source] != before[source]:
                points += [f"{moment:.5e} {before[source]:.4f}", f"{moment + edge:.5e} {after[source]:.4f}"]
        node = source if source not in ("sp", "sn") else f"{source}_open"
        lines.append(f"v{source} {node} {'vdd' if source in ('sp', 'sn') else '0'} pwl({' '.join(points)})")
    lines += [f"rsp sp_open sp {ADDER_LOAD}", f"rsn sn_open sn {ADDER_LOAD}"]
    lines += static_reference(660, "p") + static_reference(660, "n")
    lines += [f"{instance} {nets} {cell}" for instance, nets, cell in DRIVER]
    vectors = " ".join(f"v({probe})" for probe in probes)
    lines += [f".tran {0.1 * segment:.4e} {stop:.5e} 0 50p uic", f".save {vectors}",
              ".control", "run", "linearize", f"wrdata samples.txt {vectors}", ".endc"]
    setting.run(name, setting.deck(f"* sugrix {name}", *lines))
    data = np.loadtxt(setting.folder / name / "samples.txt", ndmin=2)
    times = data[:, 0]
    rows = [int(np.argmin(np.abs(times - end))) for end in ends]
    if any(abs(times[row] - end) > segment * 1e-3 for row, end in zip(rows, ends)):
        raise RuntimeError("the staircase samples do not fall at the segment ends")
    return data[rows][:, 1::2]


def differential_source(name, positive, negative, times, levels):
    """A 100 ohm differential source whose open-circuit sides swing 0.15 V and 0.45 V below vdd."""
    high, low = -0.15, -0.45
    points_p = " ".join(f"{time:.4e} {high if level else low}" for time, level in zip(times, levels))
    points_n = " ".join(f"{time:.4e} {low if level else high}" for time, level in zip(times, levels))
    return [f"v{name}p {name}p_open vdd pwl({points_p})", f"r{name}p {name}p_open {positive} 50",
            f"v{name}n {name}n_open vdd pwl({points_n})", f"r{name}n {name}n_open {negative} 50"]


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


def trim_mod_code(setting, bias_low=0, bias_high=31, bias_mod=8):
    """Mod code for 1.6 Vpp at this corner and sample, by the DC trim rule under hold."""
    states = [driver_state(setting, mod, bias_low, bias_low) for mod in range(16)]
    states.append(driver_state(setting, bias_mod, bias_high, bias_high))
    levels = staircase(setting, "trim", states, ["outp", "outn"])
    arms = []
    for column in range(2):
        rbt = trim.back_termination(levels[bias_mod, column], levels[16, column], bias_low, bias_high)
        arms.append((rbt, list(levels[:16, column])))
    code, swings = trim.choose(setting.vcc, arms, bias_low)
    setting.held = levels
    return code, swings, [rbt for rbt, _ in arms]


def calibrated_codes(setting, modcode, target_mv, bias_mod=8, bias_high=31):
    """Bias codes the search would settle on for a target, from the trim's held levels.

    The search keeps a bit while the arm is still above vcc - target, so each arm ends on
    the highest such code, to which half then adds half a step.
    """
    steps = [(setting.held[bias_mod, column] - setting.held[16, column]) / bias_high for column in range(2)]
    return [trim.searched_code(setting.held[modcode, column], steps[column], setting.vcc, target_mv, bias_high) for column in range(2)]


def read_columns(path):
    """Columns written by ngspice's wrdata (time and value pairs)."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise RuntimeError(f"{path}: too few samples")
    return data


def figure(name, value):
    print(f"{name} = {value:.6g}")


def numbers(text):
    return [float(word) for word in re.findall(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", text)]
