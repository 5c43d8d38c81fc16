"""Wake-up bench over many mismatch samples at one corner, judged at 3 sigma against the 35 mV limit."""

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sugrix.spice import values  # noqa: E402

LIMIT_MV = 35


def one(corner, seed, target, folder):
    run = folder / f"seed{seed}-{target}"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "wakeup.py"), "--corner", corner, "--seed", str(seed),
                           "--target", str(target), "--folder", str(run)], capture_output=True, text=True)
    (folder / f"seed{seed}-{target}.log").write_text(done.stdout + done.stderr)
    found = values(done.stdout)
    if done.returncode != 0 or "cal_error_mv" not in found:
        return seed, target, None
    return seed, target, found["cal_error_mv"]


def main():
    parser = argparse.ArgumentParser(description="wake-up calibration under mismatch")
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--targets", type=int, nargs="+", default=[420, 900])
    args = parser.parse_args()
    folder = ROOT / "build" / "mismatch" / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    runs = [(seed, target) for seed in range(1, args.samples + 1) for target in args.targets]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda run: one(args.corner, *run, folder), runs))
    failed = [(seed, target) for seed, target, error in results if error is None]
    for seed, target, error in results:
        print(f"seed {seed:3d}  target {target} mV  " + ("failed, see its log" if error is None else f"cal_error {error:.2f} mV"))
    errors = np.array([error for _, _, error in results if error is not None])
    if failed or len(errors) < 2:
        print(f"{len(failed)} of {len(runs)} runs failed, so no statistic is given")
        sys.exit(1)
    mean, sigma = errors.mean(), errors.std(ddof=1)
    print(f"cal_error over {len(errors)} runs at {args.corner}: mean {mean:.2f} mV, sigma {sigma:.2f} mV, "
          f"mean + 3 sigma {mean + 3 * sigma:.2f} mV, worst {errors.max():.2f} mV")
    print("met" if mean + 3 * sigma <= LIMIT_MV else "not met", f"against {LIMIT_MV} mV at 3 sigma")


if __name__ == "__main__":
    main()
