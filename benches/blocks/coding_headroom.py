"""Collector-emitter and base-collector extremes of every HBT in the coding core, on the coding bench."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sugrix.spice import ROOT, run, with_header  # noqa: E402

BLOCKS = ("inbuf", "precoder", "encoder")
SETTLE = 0.3e-9
STOP = 2.0e-9


def subcircuit(name):
    """Ports and (instance, collector, base, emitter) of every npn13G2 in a cell file."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    ports = None
    devices = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == name:
            ports = words[2:]
        elif words[0].lower().startswith("x") and "npn13G2" in words:
            devices.append((words[0], words[1], words[2], words[3]))
    if ports is None:
        raise RuntimeError(f"no subcircuit {name} in cells/{name}.spice")
    return ports, devices


def instances(deck):
    """Top-level instance name and its node list for each block in the deck."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 2 and words[-1] in BLOCKS and words[0].lower().startswith("x"):
            found[words[-1]] = (words[0].lower(), words[1:-1])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold")
    args = parser.parse_args()

    bench = (ROOT / "benches" / "blocks" / "coding.sp").read_text()
    body = bench[: bench.index(".save")]
    nets = {}
    terminals = []
    for name, (instance, nodes) in instances(bench).items():
        ports, devices = subcircuit(name)
        mapping = dict(zip(ports, nodes))
        for device, *pins in devices:
            names = []
            for pin in pins:
                net = mapping.get(pin, f"{instance}.{pin}")
                if net != "vss":
                    nets[net] = None
                names.append(net)
            terminals.append((f"{instance}.{device}", names))

    order = list(nets)
    control = [
        ".save " + " ".join(f"v({net})" for net in order),
        ".control",
        f"tran 0.5p {STOP}",
        "wrdata headroom.txt " + " ".join(f"v({net})" for net in order),
        "quit",
        ".endc",
        ".end",
    ]
    folder = ROOT / "build" / "runs" / "coding" / f"headroom-{args.corner}"
    run(with_header(body + "\n".join(control) + "\n", args.corner), folder)
    data = np.loadtxt(folder / "headroom.txt")
    keep = data[:, 0] >= SETTLE
    voltage = {net: data[keep, 2 * k + 1] for k, net in enumerate(order)}
    voltage["vss"] = np.zeros(np.count_nonzero(keep))

    worst = {"vce_min": (np.inf, ""), "vce_max": (-np.inf, ""), "vbc_max": (-np.inf, "")}
    for device, (collector, base, emitter) in terminals:
        vce = voltage[collector] - voltage[emitter]
        vbc = voltage[base] - voltage[collector]
        if vce.min() < worst["vce_min"][0]:
            worst["vce_min"] = (vce.min(), device)
        if vce.max() > worst["vce_max"][0]:
            worst["vce_max"] = (vce.max(), device)
        if vbc.max() > worst["vbc_max"][0]:
            worst["vbc_max"] = (vbc.max(), device)
    for name, (value, device) in worst.items():
        print(f"{name}_v = {value:.4f}")
        print(f"  at {device}")
    print(f"devices = {len(terminals)}")


if __name__ == "__main__":
    main()
