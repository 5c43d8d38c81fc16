"""npn13G2 sizing tables: Vbe, gm and fT against collector current, and CML buffer delay against tail current."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix.spice import ROOT, corners, run, with_header  # noqa: E402

EMITTERS = (1, 2, 4)
VCE = 1.0
CURRENTS_MA = (0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
TAILS_MA = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0)
SWING = 0.3
WIRE = 10e-15


def sweep_deck(corner):
    lines = ["npn13G2 Vbe sweep", "vb b 0 0.8"]
    for nx in EMITTERS:
        lines += [f"vc{nx} c{nx} 0 {VCE}", f"xq{nx} c{nx} b 0 0 npn13G2 Nx={nx}"]
    lines += [
        ".control",
        "dc vb 0.6 1.05 0.002",
        "wrdata sweep.txt " + " ".join(f"i(vc{nx})" for nx in EMITTERS),
        ".endc",
        ".end",
    ]
    return with_header("\n".join(lines) + "\n", corner)


def ac_deck(corner, points):
    lines = ["npn13G2 current gain"]
    for index, (nx, vbe) in enumerate(points):
        lines += [
            f"vb{index} bias{index} 0 {vbe:.6f}",
            f"lb{index} bias{index} b{index} 1",
            f"ib{index} 0 b{index} dc 0 ac 1",
            f"vc{index} c{index} 0 {VCE}",
            f"xq{index} c{index} b{index} 0 0 npn13G2 Nx={nx}",
        ]
    gains = " ".join(f"mag(i(vc{index}))" for index in range(len(points)))
    lines += [
        ".control",
        "ac dec 40 1e8 2e12",
        f"wrdata gain.txt {gains}",
        ".endc",
        ".end",
    ]
    return with_header("\n".join(lines) + "\n", corner)


def delay_deck(corner, vdd):
    """Each tail current gets its own chain: ideal driver, device under test, then a copy of itself as load."""
    lines = ["CML buffer delay", "vdd vdd 0 {vdd}"]
    low = vdd - SWING
    period = 200e-12
    edge = 15e-12
    wave = f"pulse({low} {vdd} 50p {edge} {edge} {period / 2 - edge} {period})"
    wave_bar = f"pulse({vdd} {low} 50p {edge} {edge} {period / 2 - edge} {period})"
    lines += [f"vinp inp 0 {wave}", f"vinn inn 0 {wave_bar}"]
    for index, tail in enumerate(TAILS_MA):
        load = SWING / (tail * 1e-3)
        nx = 1 if tail <= 3.0 else 2
        for stage, (inp, inn) in enumerate((("inp", "inn"), (f"a{index}p", f"a{index}n"))):
            outp, outn = (f"a{index}p", f"a{index}n") if stage == 0 else (f"b{index}p", f"b{index}n")
            tail_node = f"t{index}_{stage}"
            lines += [
                f"xq{index}_{stage}a {outn} {inp} {tail_node} 0 npn13G2 Nx={nx}",
                f"xq{index}_{stage}b {outp} {inn} {tail_node} 0 npn13G2 Nx={nx}",
                f"r{index}_{stage}a vdd {outn} {load:.3f}",
                f"r{index}_{stage}b vdd {outp} {load:.3f}",
                f"c{index}_{stage}a {outn} 0 {WIRE}",
                f"c{index}_{stage}b {outp} 0 {WIRE}",
                f"i{index}_{stage} {tail_node} 0 {tail}m",
            ]
        lines += [f"r{index}_endp b{index}p vdd {load:.3f}", f"r{index}_endn b{index}n vdd {load:.3f}"]
    measures = ["let din = v(inp) - v(inn)"]
    for index in range(len(TAILS_MA)):
        measures.append(f"let dout{index} = v(a{index}p) - v(a{index}n)")
        measures.append(
            f"meas tran rise{index} trig din val=0 rise=2 targ dout{index} val=0 rise=2"
        )
        measures.append(
            f"meas tran fall{index} trig din val=0 fall=2 targ dout{index} val=0 fall=2"
        )
    lines += [".control", "tran 0.2p 500p", *measures, ".endc", ".end"]
    return with_header("\n".join(lines) + "\n", corner)


def table(path, header, rows):
    with open(path, "w") as stream:
        stream.write(",".join(header) + "\n")
        for row in rows:
            stream.write(",".join(f"{value:.6g}" for value in row) + "\n")


def device_table(corner, folder):
    run(sweep_deck(corner), folder / "sweep")
    data = np.loadtxt(folder / "sweep" / "sweep.txt")
    vbe = data[:, 0]
    points = []
    for column, nx in enumerate(EMITTERS):
        current = -data[:, 2 * column + 1]
        log_current = np.log(np.maximum(current, 1e-15))
        slope = np.gradient(current, vbe)
        for target in CURRENTS_MA:
            if target <= 3.0 * nx:
                at = np.interp(np.log(target * 1e-3), log_current, vbe)
                points.append((nx, target, at, np.interp(at, vbe, slope)))

    run(ac_deck(corner, [(nx, at) for nx, _, at, _ in points]), folder / "ac")
    gain = np.loadtxt(folder / "ac" / "gain.txt")
    frequency = gain[:, 0]
    rows = []
    for index, (nx, target, at, gm) in enumerate(points):
        h21 = gain[:, 2 * index + 1]
        below = np.nonzero(h21 < 1.0)[0]
        if below.size == 0:
            raise RuntimeError(f"current gain of Nx={nx} at {target} mA stays above 1 up to {frequency[-1]:.3g} Hz")
        k = below[0]
        ft = np.exp(np.interp(0.0, np.log([h21[k], h21[k - 1]]), np.log([frequency[k], frequency[k - 1]])))
        rows.append((nx, target, at, gm * 1e3, ft / 1e9))
    return rows


def delay_table(corner, folder):
    vdd = corners()[corner]["vdd"]
    log = run(delay_deck(corner, vdd), folder / "delay")
    found = {}
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0].startswith(("rise", "fall")):
            found[parts[0]] = float(parts[1])
    rows = []
    for index, tail in enumerate(TAILS_MA):
        rise = found[f"rise{index}"] * 1e12
        fall = found[f"fall{index}"] * 1e12
        rows.append((tail, 1 if tail <= 3.0 else 2, SWING / (tail * 1e-3), rise, fall, (rise + fall) / 2))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=("typical", "slow_hot", "fast_cold"))
    args = parser.parse_args()
    output = ROOT / "build" / "sizing"
    output.mkdir(parents=True, exist_ok=True)
    for corner in args.corner or ["typical"]:
        folder = ROOT / "build" / "runs" / "sizing" / corner
        rows = device_table(corner, folder)
        table(output / f"npn13g2_{corner}.csv", ("nx", "ic_ma", "vbe_v", "gm_ms", "ft_ghz"), rows)
        rows = delay_table(corner, folder)
        table(output / f"cml_delay_{corner}.csv", ("tail_ma", "nx", "load_ohm", "rise_ps", "fall_ps", "delay_ps"), rows)
        print(f"{corner}: {output}/npn13g2_{corner}.csv, {output}/cml_delay_{corner}.csv")


if __name__ == "__main__":
    main()
