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
    first, second = map(float, done.stdout.split())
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
