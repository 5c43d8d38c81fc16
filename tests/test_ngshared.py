import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RC = """* rc
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.end"""


def session(body, tmp_path):
    """Run a script with one session in a fresh process, since ngspice's library holds one a process."""
    script = textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {str(ROOT)!r})
        import numpy as np
        from sugrix.ngshared import Session
        session = Session({str(tmp_path / 'run')!r})
    """) + textwrap.dedent(body)
    return subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)


def test_altered_source_is_seen_by_the_next_transient(tmp_path):
    done = session(f"""
        session.load({RC!r})
        session.transient(10e-12, 2e-9, 10e-12)
        first = np.interp(1.5e-9, session.vector("time"), session.vector("v(a)"))
        session.command("alter @v1[pwl] = [ 0 0 1n 0.25 ]")
        session.transient(10e-12, 2e-9, 10e-12)
        second = np.interp(1.5e-9, session.vector("time"), session.vector("v(a)"))
        print(first, second)
    """, tmp_path)
    assert done.returncode == 0, done.stderr
    first, second = map(float, done.stdout.splitlines()[-1].split())
    assert abs(first - 1.0) < 1e-6 and abs(second - 0.25) < 1e-6


def test_unknown_model_fails(tmp_path):
    done = session("""
        session.load("* broken\\nq1 c b e nosuchmodel\\nv1 b 0 1\\n.end")
        session.transient(10e-12, 1e-9, 10e-12)
    """, tmp_path)
    assert done.returncode != 0
    assert "SimulationError" in done.stderr


def test_missing_vector_fails(tmp_path):
    done = session(f"""
        session.load({RC!r})
        session.transient(10e-12, 1e-9, 10e-12)
        session.vector("v(nowhere)")
    """, tmp_path)
    assert done.returncode != 0
    assert "no vector v(nowhere)" in done.stderr


def test_long_alter_is_refused_and_short_ones_read_back(tmp_path):
    done = session(f"""
        session.load({RC!r} .replace("pwl(0 0 1n 1)", "pulse(0 1 0 10p 10p 1n 2n)"))
        session.alter("v1", "pulse", [0, 0.5, 0, 10e-12, 10e-12, 1e-9, 2e-9])
        session.transient(10e-12, 0.5e-9, 10e-12)
        print(np.interp(0.4e-9, session.vector("time"), session.vector("v(a)")))
        session.alter("v1", "pulse", [0.0] * 201)
    """, tmp_path)
    assert done.returncode != 0
    assert abs(float(done.stdout.splitlines()[-1].split()[0]) - 0.5) < 1e-6
    assert "ngspice keeps 200" in done.stderr


def test_seconds_of_a_transient_add_up(tmp_path):
    done = session(f"""
        session.load({RC!r})
        session.transient(1e-12, 20e-9, 1e-12)
        whole = session.seconds(0, 20e-9)
        parts = session.seconds(0, 8e-9) + session.seconds(8e-9, 20e-9)
        print(whole, parts)
    """, tmp_path)
    assert done.returncode == 0, done.stderr
    whole, parts = map(float, done.stdout.splitlines()[-1].split())
    assert whole > 0 and abs(whole - parts) < 1e-9


def test_still_clock_and_data_set_no_breakpoints(tmp_path):
    inputs = "\\n".join(["* inputs", "vclockp a 0 pulse(0 1 0 15p 15p 1n 2n)", "vclockn b 0 pulse(0 1 0 15p 15p 1n 2n)",
                         "vdatap c 0 pwl(0 0 1n 1 2n 0)", "vdatan d 0 pwl(0 1 1n 0 2n 1)",
                         "r1 a 0 1k", "r2 b 0 1k", "r3 c 0 1k", "r4 d 0 1k", ".end"])
    done = session(f"""
        from sugrix import bench
        session.load("{inputs}")
        bench.stop_clock(session)
        bench.hold_data(session)
        session.transient(10e-12, 10e-9, 1e-9)
        levels = [session.vector(f"v({{node}})") for node in "abcd"]
        print(len(session.vector("time")), *[float(np.ptp(level)) for level in levels])
    """, tmp_path)
    assert done.returncode == 0, done.stderr
    points, *spans = map(float, done.stdout.splitlines()[-1].split())
    assert points < 40 and max(spans) == 0


def test_each_transient_prints_its_iteration_counts(tmp_path):
    done = session(f"""
        session.load({RC!r})
        session.transient(10e-12, 2e-9, 10e-12)
        print(session.usage["iterations"], session.usage["points"])
    """, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("# rusage: ")
    iterations, points = map(int, done.stdout.splitlines()[-1].split())
    assert points >= 200 and iterations >= points
