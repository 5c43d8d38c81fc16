"""Headroom bench: Vce of every predriver and output-stage HBT over codes, half, data states and mod codes."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix import bench, netlist  # noqa: E402

ENDS = [(0, 0), (31, 31), (0, 31), (31, 0)]


def points(modcode):
    """Every code of both arms at the trimmed mod code, and the code ends at its neighbours."""
    found = []
    for mod in sorted({max(0, min(15, modcode + shift)) for shift in (-1, 0, 1)}):
        pairs = [(code, code) for code in range(32)] + ENDS[2:] if mod == modcode else ENDS
        for half in (0, 1):
            for state in bench.ADDER_STATES:
                found += [(mod, half, state, code_p, code_n) for code_p, code_n in pairs]
    return found


def main():
    parser = argparse.ArgumentParser(description="headroom bench")
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    setting = bench.Setting(args.corner)
    modcode, _, _ = bench.trim_mod_code(setting)

    # the output stage and the predriver that sets its switch emitters; the comparators load the outputs
    hbts = []
    for name, nets, cell in bench.DRIVER:
        if cell in ("predriver", "outstage"):
            hbts += netlist.devices(setting.netlist, (name, nets.split(), cell), "npn13g2")
    if not hbts:
        raise RuntimeError("no npn13G2 found in the driver's netlist")
    probes = sorted({node for _, (collector, _, emitter, *_) in hbts for node in (collector, emitter) if node != "0"})
    tails = sorted({emitter for name, (_, _, emitter, *_) in hbts if name.startswith("xoutstage.xqs")})

    chosen = points(modcode)
    states = [bench.driver_state(setting, mod, code_p, code_n, half, state) for mod, half, state, code_p, code_n in chosen]
    volts = bench.staircase(setting, "headroom", states, probes, segment=2e-9)
    column = {node: index for index, node in enumerate(probes)}

    def level(node):
        return np.zeros(len(chosen)) if node == "0" else volts[:, column[node]]

    vce = np.array([level(collector) - level(emitter) for _, (collector, _, emitter, *_) in hbts])
    for value, (device, point) in ((vce.min(), np.unravel_index(vce.argmin(), vce.shape)),
                                   (vce.max(), np.unravel_index(vce.argmax(), vce.shape))):
        mod, half, state, code_p, code_n = chosen[point]
        print(f"# {value:.4f} V at {hbts[device][0]}, mod {mod}, half {half}, {state}, codes {code_p}/{code_n}")
    bench.figure("modcode", modcode)
    bench.figure("vce_min_v", vce.min())
    bench.figure("vce_max_v", vce.max())
    if tails:
        emitters = np.array([level(node) for node in tails])
        bench.figure("switch_emitter_min_v", emitters.min())
        bench.figure("switch_emitter_max_v", emitters.max())
    bench.figure("states", len(chosen))
    bench.figure("hbts", len(hbts))


if __name__ == "__main__":
    main()
