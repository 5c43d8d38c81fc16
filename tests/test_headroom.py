import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("headroom", ROOT / "benches" / "headroom.py")
headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom)


def test_code_points_hold_every_claimed_state_once():
    points = headroom.code_points()
    claimed = {(0, half, code, code) for half in (0, 1) for code in range(32)}
    claimed |= {(0, half, *pair) for half in (0, 1) for pair in [(0, 31), (31, 0)]}
    claimed |= {(shift, half, *pair) for shift in (-1, 1) for half in (0, 1) for pair in [(0, 0), (31, 31), (0, 31), (31, 0)]}
    assert len(points) == len(set(points)) == len(claimed)
    assert set(points) == claimed


def test_code_sweep_switches_one_bit_of_each_arm_a_step():
    points = headroom.code_points()
    for before, after in zip(points, points[1:]):
        if before[:2] == after[:2] and before[2] == before[3] and after[2] == after[3]:
            assert bin(before[2] ^ after[2]).count("1") == 1, (before, after)
