"""Coding core bench: PRBS7 at 25 Gb/s through input buffer, precoder and encoder, symbols at the adder output."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix import bench, eye, spice  # noqa: E402
from sugrix.prbs import prbs7  # noqa: E402

LEAD = 20
JUDGED = 127
TAIL = 4
START = 2e-9

# Wires between the blocks, about 100 um of Metal4 each from the layouts' positions
BETWEEN = {"yp": "10f", "yn": "10f", "clkp": "15f", "clkn": "15f"}

BLOCKS = ["inbuf", "precoder", "encoder"]
ADDER = ["xencoder.shiftyp", "xencoder.shiftyn", "xencoder.shiftdp", "xencoder.shiftdn"]


def deck(setting, bits, period):
    times, levels = bench.data_edges(START, period, bits)
    stop = START + len(bits) * period
    lines = ["vvdd vdd 0 dc {vdd}", "vbench vbench 0 dc {vdd}", "vvlogic vlogic 0 dc {vlogic}",
             "iref0 mirror 0 dc 100u",
             "xmirror mirror mirror vbench vbench sg13_hv_pmos w=10u l=1u",
             "xcopy0 iref0 mirror vdd vdd sg13_hv_pmos w=10u l=1u",
             "xcopy1 iref1 mirror vdd vdd sg13_hv_pmos w=10u l=1u",
             "xcopy2 iref2 mirror vdd vdd sg13_hv_pmos w=10u l=1u"]
    lines += bench.registers(["pd"])
    lines += bench.differential_source("data", "dinp", "dinn", times, levels)
    lines += bench.clock_source(period, START)
    lines += ["cpaddp dinp 0 30f", "cpaddn dinn 0 30f", "cpadcp clkinp 0 30f", "cpadcn clkinn 0 30f"]
    lines += ["xinbuf dinp dinn clkinp clkinn dp dn clkp clkn pd iref0 vdd 0 inbuf",
              "xprecoder dp dn clkp clkn yp yn pd iref1 vdd 0 precoder",
              "xencoder yp yn clkp clkn sp sn pd iref2 vdd 0 encoder"]
    lines += [f"xbetween{net} {net} 0 cparasitic c={value}" for net, value in BETWEEN.items()]

    # predriver input in place of the next block
    lines += ["cloadp sp 0 30f", "cloadn sn 0 30f"]

    # The divider would otherwise start from balance, so its state is set.
    top, bottom = setting.vdd, setting.vdd - 0.3
    lines += [f".ic v(yp)={top} v(yn)={bottom} v(xprecoder.masterp)={bottom} v(xprecoder.mastern)={top}",
              f"+ v(xencoder.ap)={top} v(xencoder.an)={bottom} v(xencoder.delayp)={top} v(xencoder.delayn)={bottom}"]
    probes = " ".join(f"v({node})" for node in ["sp", "sn", *adder_nodes(setting)])
    lines += [f".tran 0.5p {bench.instant(stop)} 0 1p", f".save {probes}",
              ".control", "run", "linearize", f"wrdata coding.txt {probes}", "quit", ".endc"]
    return "\n".join(["* sugrix coding core", setting.header, setting.netlist, f'.include "{bench.STANDARD_CELLS}"', *lines, ".end", ""])


def netlist(setting, extracted):
    """The three blocks. A configuration of one drawn block hands over that block alone, so the
    others come from cells/, and by hand a block can come from its extracted netlist."""
    text = setting.netlist if setting.under_signoff else ""
    for name in BLOCKS:
        if re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            continue
        files = [("build", "extracted")] if name in extracted else [("cells",), ("cells", "wires")]
        text += "\n" + "\n".join(bench.ROOT.joinpath(*folder, f"{name}.spice").read_text() for folder in files)
    return text


def adder_nodes(setting):
    """The adder's inputs, where the encoder's netlist names them (a faulty layout may not)."""
    names = [node.split(".")[1] for node in ADDER]
    return ADDER if all(re.search(rf"\b{name}\b", setting.netlist) for name in names) else []


def skews(times, first, second, start, period):
    """Time of each crossing of the second adder input less that of the first, where both cross within a bit."""
    def crossings(volts):
        index = np.nonzero(np.diff(np.sign(volts)))[0]
        index = index[times[index] > start]
        return times[index] - volts[index] * (times[index + 1] - times[index]) / (volts[index + 1] - volts[index])

    one, two = crossings(first), crossings(second)
    found = []
    for moment in one:
        nearest = two[np.argmin(np.abs(two - moment))] if len(two) else np.inf
        if abs(nearest - moment) < period / 2:
            found.append(nearest - moment)
    return np.array(found)


def main():
    parser = argparse.ArgumentParser(description="coding core bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--extracted", nargs="*", default=[], metavar="BLOCK",
                        help="blocks simulated from build/extracted/BLOCK.spice, written by signoff extract")
    parser.add_argument("--folder", help="run folder (default build/runs/bench/CORNER)")
    args = parser.parse_args()
    setting = bench.Setting(args.corner, args.folder)

    setting.netlist = netlist(setting, args.extracted)
    period = 1e-9 / setting.parameter("gbps", 25)
    bits = np.concatenate((prbs7(LEAD, 0x35), prbs7(JUDGED + TAIL)))

    spice.run(deck(setting, bits, period), setting.folder / "coding")
    data = np.loadtxt(setting.folder / "coding" / "coding.txt", ndmin=2)
    times = data[:, 0]
    columns = [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)]
    result = eye.measure(times, columns[0] - columns[1], bits, period, LEAD, START, JUDGED, 4 * period)
    skew = []
    if len(columns) == 6:
        skew = skews(times, columns[2] - columns[3], columns[4] - columns[5], START + LEAD * period, period)

    bench.figure("errors", result.errors)
    bench.figure("bits", result.bits)
    bench.figure("eye_upper_pct", result.upper_pct)
    bench.figure("eye_lower_pct", result.lower_pct)
    bench.figure("swing_mv", result.swing * 1e3)
    bench.figure("latency_ps", result.delay * 1e12)
    if len(skew):
        bench.figure("adder_skew_ps", np.max(np.abs(skew)) * 1e12)
        bench.figure("adder_skew_mean_ps", np.mean(skew) * 1e12)


if __name__ == "__main__":
    main()
