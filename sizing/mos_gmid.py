"""gm/Id tables of the SG13G2 MOS devices, one CSV per device and corner in build/sizing/."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sugrix.spice import ROOT, run, with_header  # noqa: E402

WIDTH = 10e-6
DEVICES = {
    "sg13_lv_nmos": {"sign": 1, "vds": 0.6, "vgs_max": 1.2, "lengths": [0.13e-6, 0.5e-6, 1.0e-6]},
    "sg13_lv_pmos": {"sign": -1, "vds": 0.6, "vgs_max": 1.2, "lengths": [0.13e-6, 0.5e-6, 1.0e-6]},
    "sg13_hv_nmos": {"sign": 1, "vds": 1.2, "vgs_max": 3.3, "lengths": [0.45e-6, 1.0e-6, 2.0e-6]},
    "sg13_hv_pmos": {"sign": -1, "vds": 1.2, "vgs_max": 3.3, "lengths": [0.45e-6, 1.0e-6, 2.0e-6]},
}
STEP = 0.01


def deck(device, setup):
    sign = setup["sign"]
    lines = [f"gm/Id sweep of {device}", "vg g 0 0", f"vd d 0 {sign * setup['vds']}"]
    probes = []
    for index, length in enumerate(setup["lengths"]):
        lines.append(f"vs{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g 0 0 {device} w={WIDTH} l={length}")
        inner = f"@n.xm{index}.n{device}"
        probes += [f"i(vs{index})", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[vdss]"]
    lines.append(".save v(g) " + " ".join(probes))
    lines += [
        ".control",
        f"dc vg 0 {sign * setup['vgs_max']} {sign * STEP}",
        "set wr_singlescale",
        "wrdata sweep.txt v(g) " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table(device, setup, corner, folder):
    run(with_header(deck(device, setup), corner), folder)
    data = np.loadtxt(folder / "sweep.txt")
    vgs = np.abs(data[:, 1])
    rows = []
    for index, length in enumerate(setup["lengths"]):
        current, gm, gds, vdsat = (np.abs(data[:, 2 + 4 * index + k]) for k in range(4))
        on = current > 1e-9 * WIDTH / 1e-6
        for point in np.flatnonzero(on):
            rows.append((
                length * 1e6,
                vgs[point],
                current[point] / WIDTH,
                gm[point] / current[point],
                vdsat[point],
                gm[point] / gds[point],
            ))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "sizing"), help="folder for the ngspice runs")
    args = parser.parse_args(argv)

    out = ROOT / "build" / "sizing"
    out.mkdir(parents=True, exist_ok=True)
    for device, setup in DEVICES.items():
        folder = Path(args.runs) / f"{device}-{args.corner}"
        rows = table(device, setup, args.corner, folder)
        path = out / f"gmid_{device}_{args.corner}.csv"
        with path.open("w") as handle:
            handle.write(f"# |Vds| = {setup['vds']} V, W = {WIDTH * 1e6:g} um, magnitudes for PMOS\n")
            handle.write("L_um,Vgs_V,Id_per_W_uA_per_um,gm_over_Id_per_V,Vdsat_V,gm_over_gds\n")
            for row in rows:
                handle.write(",".join(f"{value:.5g}" for value in row) + "\n")
        print(f"{path.relative_to(ROOT)}: {len(rows)} rows")


if __name__ == "__main__":
    main()
