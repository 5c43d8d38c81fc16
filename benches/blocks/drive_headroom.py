"""Vce of every HBT of the predriver and output stage over the DC states of the outstage_dc bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sugrix import netlist  # noqa: E402
from sugrix.spice import ROOT, run, values, with_header  # noqa: E402

BLOCKS = {"xpredriver": "predriver", "xoutstage": "outstage"}
STATES = 96
FIRST_SAMPLE = 12e-9
SEGMENT = 4e-9


def hbts(deck):
    """(device, collector, emitter) of every npn13G2 under the two block instances of the deck."""
    cells = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in BLOCKS.values())
    cells += "\n" + "\n".join((ROOT / "cells" / "wires" / f"{name}.spice").read_text() for name in BLOCKS.values())
    found = []
    for card in netlist._cards(deck):
        words = card.lower().split()
        if words[0] in BLOCKS and words[-1] == BLOCKS[words[0]]:
            found += netlist.devices(cells, (words[0], words[1:-1], words[-1]), "npn13g2")
    return [(name, nodes[0], nodes[2]) for name, nodes in found]


def node_vector(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()

    bench = (ROOT / "benches" / "blocks" / "outstage_dc.sp").read_text()
    head = bench[: bench.index(".save")]
    control = bench[bench.index(".control"):]
    devices = hbts(head)
    if not devices:
        raise RuntimeError("no npn13G2 found under the predriver and output stage")
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node not in ("0", "gnd")})

    # keep the bench's trim and sweep, and write every terminal of the sweep instead of its own figures
    sweep = control[: control.index("let cascode_p")]
    tail = "\n".join(["wrdata sweep.txt " + " ".join(f"v({node})" for node in nodes), "quit", ".endc", ".end", ""])
    deck = head + ".save " + " ".join(f"v({node})" for node in nodes) + "\n" + sweep + tail
    folder = ROOT / "build" / "runs" / f"drive_headroom-{args.corner}"
    log = run(with_header(deck, args.corner), folder)

    table = np.loadtxt(folder / "sweep.txt")
    times = table[:, 0]
    columns = {node: table[:, 2 * index + 1] for index, node in enumerate(nodes)}
    moments = FIRST_SAMPLE + (np.arange(STATES) + 1) * SEGMENT - 0.1e-9
    if moments[-1] > times[-1]:
        raise RuntimeError("the sweep ended before its last state")

    def level(node):
        return np.zeros(len(moments)) if node in ("0", "gnd") else np.interp(moments, times, columns[node])

    rows = []
    for name, collector, emitter in devices:
        vce = level(collector) - level(emitter)
        rows.append((name, vce.min(), int(vce.argmin()), vce.max(), int(vce.argmax())))
    for name, low, low_state, high, high_state in rows:
        flag = " <" if low < 0.5 or high > 1.6 else ""
        print(f"# {name:32s} {low:.3f} (state {low_state:2d})  {high:.3f} (state {high_state:2d}){flag}")
    least = min(rows, key=lambda row: row[1])
    greatest = max(rows, key=lambda row: row[3])
    print(f"# least {least[0]} in state {least[2]}, greatest {greatest[0]} in state {greatest[4]}")
    emitters = level("xoutstage.tail")
    print(f"modcode = {values(log).get('modcode', float('nan')):g}")
    print(f"emitter_min_v = {emitters.min():.4f}")
    print(f"emitter_max_v = {emitters.max():.4f}")
    print(f"vce_min_v = {least[1]:.4f}")
    print(f"vce_max_v = {greatest[3]:.4f}")
    print(f"hbts = {len(rows)}")


if __name__ == "__main__":
    main()
