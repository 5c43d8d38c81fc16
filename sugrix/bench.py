"""Shared parts of the channel's command benches: corner, netlists, sources, DC trim."""

import os
import re
from pathlib import Path

import numpy as np

from . import spice, trim

ROOT = spice.ROOT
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
        return "\n".join([title, self.header, self.netlist, top, fixture, *parts, ".end", ""])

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


def supplies():
    return ["vvdd vdd 0 dc {vdd}", "vvcc vcc 0 dc {vcc}", "vvlogic vlogic 0 dc {vlogic}", "vvmaster vmaster 0 dc {vdd}",
            "xiref iref0 iref1 iref2 iref3 iref4 iref5 iref6 vdd vmaster 0 bench_iref",
            "xeamp outp eamp vcc eam_arm", "xeamn outn eamn vcc eam_arm"]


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
    lines = supplies()
    lines += [f"vhold hold 0 dc {{vlogic}}", "vhalf half 0 dc 0", "vpd pd 0 dc 0", "vcalclk calclk 0 dc 0"]
    lines += [f"vmod{bit} mod{bit} 0 dc 0" for bit in range(4)] + [f"vb{arm}{bit} b{arm}{bit} 0 dc 0" for arm in "pn" for bit in range(5)]
    lines += ["vdinp dinp vdd dc -0.15", "vdinn dinn vdd dc -0.45", "vclkinp clkinp vdd dc -0.45", "vclkinn clkinn vdd dc -0.15"]
    lines += static_reference(660, "p") + static_reference(660, "n")
    lines.append(analog_instance())
    steps = []

    def state(mod, bias, label):
        for bit, level in enumerate(bits_of(mod, 4)):
            steps.append(f"alter vmod{bit} dc = {level * setting.vlogic}")
        for bit, level in enumerate(bits_of(bias, 5)):
            steps.append(f"alter vbp{bit} dc = {level * setting.vlogic}")
            steps.append(f"alter vbn{bit} dc = {level * setting.vlogic}")
        steps.append("op")
        steps.append(f"let {label}_p = v(outp)")
        steps.append(f"let {label}_n = v(outn)")
        steps.append(f"print {label}_p {label}_n")

    for mod in range(16):
        state(mod, bias_low, f"held{mod}")
    state(bias_mod, bias_high, "rbt")
    control = [".control", *steps, ".endc"]
    text = setting.deck("* sugrix trim", *lines, *control)
    found = spice.values(setting.run("trim", text))
    arms = []
    for arm in "pn":
        rbt = trim.back_termination(found[f"held{bias_mod}_{arm}"], found[f"rbt_{arm}"], bias_low, bias_high)
        arms.append((rbt, [found[f"held{mod}_{arm}"] for mod in range(16)]))
    code, swings = trim.choose(setting.vcc, arms, bias_low)
    return code, swings, [rbt for rbt, _ in arms]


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
