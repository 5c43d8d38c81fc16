"""ngspice as a shared library, so that several analyses of one circuit run in one process.

A trim and the transient that uses its result must see one mismatch draw. ngspice draws
mismatch once, when the circuit is read, so both run here on one loaded circuit, and
the Python between them reads vectors and alters sources.
"""

import ctypes
import re
import time
from pathlib import Path

import numpy as np

from . import spice

LIBRARY = "libngspice.so.0"
COMMAND_LENGTH = 900
FAILURE = re.compile(r"(?i)^(?:error\b|error:|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such command|could not find a valid modelname|unable to open|is not a valid .* line|^undefined parameter|"
                     r"^too (?:few|many) parameters for subcircuit")

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class SimulationError(RuntimeError):
    pass


def alter_command(device, parameter, values):
    """Numbers go in exact, so that an altered pulse keeps its period over hundreds of cycles.
    ngspice cuts a command after about 1000 characters and reads the rest as one broken number."""
    command = f"alter @{device}[{parameter}] = [ {' '.join(repr(float(value)) for value in values)} ]"
    if len(command) > COMMAND_LENGTH:
        raise SimulationError(f"{len(command)} characters to alter @{device}[{parameter}]; ngspice keeps about 1000")
    return command


def transient_command(step, stop, tmax):
    """The stop time is a breakpoint too, often on a clock corner, so it keeps every digit."""
    return f"tran {step:.4g} {stop:.17g} 0 {tmax:.4g} uic"


class Session:
    """One circuit loaded into ngspice; commands run in this thread, one at a time."""

    _opened = False

    def __init__(self, folder):
        if Session._opened:
            raise SimulationError("ngspice's shared library holds one session a process")
        Session._opened = True
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.lines = []
        self.exited = None
        self.progress, self.stop = [], None
        self.library = ctypes.CDLL(LIBRARY)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        # the callbacks must outlive the session, or ngspice calls freed code
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status), _EXIT(self._exit))
        self.library.ngSpice_Init.argtypes = [*map(type, self._callbacks)] + [ctypes.c_void_p] * 4
        self.library.ngSpice_Init(*self._callbacks, None, None, None, None)
        for path in sorted((spice.kit() / "osdi").glob("*.osdi")):
            self.command(f"osdi {path}")
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")

    def _print(self, text, _ident, _user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _status(self, text, _ident, _user):
        found = re.match(r"tran: *([\d.]+)%", text.decode(errors="replace"))
        if found:
            self.progress.append((time.process_time(), float(found.group(1)) / 100))
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one ngspice command; any error line it prints raises."""
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        self.save_log()
        problems = self._problems(start)
        if status != 0 or problems or self.exited is not None:
            raise SimulationError(f"ngspice failed on '{text[:60]}' in {self.folder}: "
                                  f"{(problems or [f'status {status}, exit {self.exited}'])[0].strip()}")

    def load(self, deck):
        """Read a deck's text (title first, no .control block) as the circuit."""
        (self.folder / "deck.sp").write_text(deck)
        lines = deck.splitlines()
        if not lines or any(line.strip().lower().startswith(".control") for line in lines):
            raise SimulationError("a deck for the session has a title and no .control block")
        start = len(self.lines)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.library.ngSpice_Circ(array)
        self.save_log()
        problems = self._problems(start)
        if status != 0 or problems:
            raise SimulationError(f"ngspice could not read the deck in {self.folder}: "
                                  f"{(problems or [f'status {status}'])[0].strip()}")

    def _problems(self, start):
        found = []
        for line in self.lines[start:]:
            text = re.sub(r"^std(?:out|err) ", "", line).strip()
            if FAILURE.search(text):
                found.append(text)
        return found

    def vector(self, name):
        """A real vector of the current plot, copied."""
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.real or pointer.contents.length < 1:
            raise SimulationError(f"no vector {name} in {self.folder}")
        found = pointer.contents
        return np.ctypeslib.as_array(found.real, shape=(found.length,)).copy()

    def alter(self, device, parameter, values):
        """Give a source's vector parameter (pwl, pulse) new values, and read them back.

        ngspice keeps only the first 200 numbers of an altered vector and says nothing,
        so longer waveforms belong in the deck and a short alter is checked here.
        """
        if len(values) > 200:
            raise SimulationError(f"{len(values)} numbers for @{device}[{parameter}]; ngspice keeps 200")
        self.command(alter_command(device, parameter, values))
        start = len(self.lines)
        self.command(f"print @{device}[{parameter}]")
        text = " ".join(re.sub(r"^std(?:out|err) ", "", line) for line in self.lines[start:])
        found = [float(word) for word in re.findall(r"[-+]?\d+\.\d*e[-+]\d+", text.partition("=")[2])]
        if len(found) != len(values) or not np.allclose(found, values, rtol=1e-6, atol=1e-15):
            raise SimulationError(f"@{device}[{parameter}] reads back {len(found)} numbers, not the {len(values)} given")

    def reset(self):
        """Back to the circuit as read, its mismatch draw kept and every alter undone."""
        self.command("reset")

    def transient(self, step, stop, tmax):
        self.progress, self.stop = [(time.process_time(), 0.0)], stop
        self.command(transient_command(step, stop, tmax))
        self.progress.append((time.process_time(), 1.0))
        self.usage = self.rusage()
        print(f"# rusage: {self.usage['iterations']} iterations, {self.usage['points']} points,"
              f" {self.usage['rejected']} rejected, {self.seconds(0, stop):.1f} s", flush=True)

    def rusage(self):
        """ngspice's counts of the last transient: Newton iterations, accepted and rejected points.
        These compare bench costs where wall and CPU times on a loaded machine move by a third."""
        start = len(self.lines)
        self.command("rusage traniter tranpoints rejected")
        text = "\n".join(self.lines[start:])
        found = {}
        for key, pattern in (("iterations", r"Transient iterations = (\d+)"), ("points", r"Transient timepoints = (\d+)"),
                             ("rejected", r"Rejected timepoints = (\d+)")):
            match = re.search(pattern, text)
            if not match:
                raise SimulationError(f"rusage printed no '{pattern.split(' =')[0]}' in {self.folder}")
            found[key] = int(match.group(1))
        return found

    def seconds(self, start, stop):
        """CPU seconds that the last transient spent from one of its moments to another, read
        from ngspice's progress reports, which come a few times a second."""
        clock, share = np.array(self.progress).T
        moments = np.interp(np.array([start, stop]) / self.stop, np.maximum.accumulate(share), clock)
        return float(moments[1] - moments[0])

    def save_log(self):
        (self.folder / "run.log").write_text("\n".join(self.lines) + "\n")
