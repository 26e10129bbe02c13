"""ngspice shared-library session."""

import contextlib
import ctypes
import os
import re
import sys
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"
OSDI_DIR = "ihp-sg13g2/libs.tech/ngspice/osdi"
ERRORS = re.compile(
    r"Error|error:|[Tt]imestep too small|simulation\(s\) aborted"
    r"|Unable to open|no such vector|no such command")


class SessionError(RuntimeError):
    """ngspice refused a deck or a command, or a run went wrong."""


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_LIBC = ctypes.CDLL(None)


@contextlib.contextmanager
def _stdout_to(fd):
    # the library may printf past the callbacks; stdout is parsed by callers
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(fd, 1)
    try:
        yield
    finally:
        _LIBC.fflush(None)
        os.dup2(saved, 1)
        os.close(saved)


def _number(value):
    return f"{float(value):.12g}"


class _Engine:
    """The one libngspice instance of this process."""

    def __init__(self, path):
        self.path = path
        self.lib = ctypes.CDLL(path)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.sink = None
        self.exit_status = None
        self.osdi_loaded = False
        # ctypes callbacks must outlive the library's use of them
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status),
                           _EXIT(self._exit), _BG_RUNNING(self._bg_running))
        with open(os.devnull, "w") as null, _stdout_to(null.fileno()):
            self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1],
                                  self._callbacks[2], None, None,
                                  self._callbacks[3], None)

    def _print(self, text, ident, user):
        if self.sink is not None:
            self.sink._take(text.decode(errors="replace"))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        # after a fatal error the library only works again in a new process
        self.exit_status = status
        if self.sink is not None:
            self.sink._take(f"stderr ngspice exit, status {status}")
        return 0

    def _bg_running(self, running, ident, user):
        return 0


_engine = None


def _get_engine(path):
    global _engine
    if _engine is None:
        _engine = _Engine(path)
    elif _engine.path != path:
        raise SessionError(f"{_engine.path} already loaded, cannot load {path}")
    return _engine


def osdi_files():
    """The kit's compiled device models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SessionError("PDK_ROOT is not set")
    files = sorted(Path(root, OSDI_DIR).glob("*.osdi"))
    if not files:
        raise SessionError(f"no OSDI models in {Path(root, OSDI_DIR)}")
    return files


class Session:
    """One circuit in the process's ngspice, run many times."""

    def __init__(self, log=None, library=None):
        path = library or os.environ.get("NGSPICE_LIBRARY", LIBRARY)
        self.lines = []
        self._loaded = False
        self._engine = _get_engine(path)
        self._out = open(log, "a", buffering=1) if log else open(os.devnull, "w")
        self._engine.sink = self
        self.command("set num_threads=1")
        if not self._engine.osdi_loaded:
            for model in osdi_files():
                self.command(f"osdi {model}")
            self._engine.osdi_loaded = True

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self._engine.sink is self:
            self._engine.sink = None
        self._out.close()

    def _take(self, text):
        for line in text.splitlines():
            self._out.write(line + "\n")
            if line.startswith(("stdout ", "stderr ")):
                line = line[7:]
            self.lines.append(line)

    def _alive(self):
        if self._engine.exit_status is not None:
            raise SessionError(
                f"ngspice stopped with status {self._engine.exit_status}; "
                "it needs a new process")
        if self._engine.sink is not self:
            raise SessionError("session closed, or another one owns ngspice")

    def _call(self, what, function, *args):
        self._alive()
        start = len(self.lines)
        self._out.write(f"> {what}\n")
        with _stdout_to(self._out.fileno()):
            rc = function(*args)
        new = self.lines[start:]
        for line in new:
            if line.startswith("Circuit: "):
                continue
            if ERRORS.search(line):
                raise SessionError(f"{what}: {line.strip()}")
        if self._engine.exit_status is not None:
            raise SessionError(f"{what}: ngspice stopped with status {self._engine.exit_status}")
        if rc != 0:
            raise SessionError(f"{what}: ngspice returned {rc}")
        return new

    def command(self, text):
        """Run one ngspice command; returns its output lines."""
        return self._call(text, self._engine.lib.ngSpice_Command, text.encode())

    def load(self, deck_text):
        """Parse a deck (title line first) as the circuit to run."""
        lines = deck_text.splitlines()
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        if self._loaded:
            self._loaded = False
            self.command("remcirc")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        self._call("load deck", self._engine.lib.ngSpice_Circ, array)
        self._loaded = True

    def alter(self, **params):
        """Set deck parameters and re-parse; mismatch draws are kept."""
        for name, value in params.items():
            self.command(f"alterparam {name}={_number(value)}")
        self.command("reset")

    def _analysis(self, text):
        if not self._loaded:
            raise SessionError(f"{text}: no circuit loaded")
        # old plots go, so a failed run cannot leave stale vectors to read
        self.command("destroy all")
        before = self._engine.lib.ngSpice_CurPlot()
        out = self.command(text)
        if self._engine.lib.ngSpice_CurPlot() == before:
            raise SessionError(f"{text}: no result plot")
        return out

    def run(self):
        """Run the deck's own analysis."""
        return self._analysis("run")

    def op(self):
        return self._analysis("op")

    def dc(self, source, start, stop, step):
        return self._analysis(f"dc {source} {_number(start)} {_number(stop)} {_number(step)}")

    def run_tran(self, stop, step=None):
        """Transient to stop; an early end is an error."""
        step = step or stop / 1000
        out = self._analysis(f"tran {_number(step)} {_number(stop)}")
        self.check_reached(stop)
        return out

    def run_tran_until(self, stop, step, node, level):
        """Transient to stop that ends early once node rises above level.

        Returns True if it ended there (the node's last point is above level),
        False if it ran to stop. ngspice checks the breakpoint at each accepted
        time point, so up to that point the run is the full one's; the
        breakpoint is deleted by its own number, since 'delete all' would drop
        the deck's saves too.
        """
        threshold = _number(level)
        self.command(f"stop when {node} gt {threshold}")
        number = None
        for line in self.command("status"):
            words = line.split()
            # the newest breakpoint on the node is this one
            if len(words) >= 4 and words[1:4] == ["stop", "when", node]:
                number = words[0]
        if number is None or not number.isdigit():
            raise SessionError(f"the breakpoint on {node} is not in the status list")
        try:
            self._analysis(f"tran {_number(step)} {_number(stop)}")
        finally:
            self.command(f"delete {number}")
        time = self.vector("time")
        if time[-1] >= stop - 1e-9 * abs(stop):
            return False
        if not self.vector(node)[-1] > float(threshold):
            raise SessionError(f"transient stopped at {time[-1]:g} s of {stop:g} s "
                               f"with {node} under {threshold}")
        return True

    def check_reached(self, stop):
        time = self.vector("time")
        if time[-1] < stop - 1e-9 * abs(stop):
            raise SessionError(f"transient stopped at {time[-1]:g} s of {stop:g} s")

    def vector(self, name):
        """Copy of a vector of the current plot; magnitude if complex."""
        self._alive()
        info = self._engine.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SessionError(f"no such vector {name}")
        v = info.contents
        if v.real:
            return np.ctypeslib.as_array(v.real, shape=(v.length,)).copy()
        if v.complex:
            pairs = np.ctypeslib.as_array(
                ctypes.cast(v.complex, ctypes.POINTER(ctypes.c_double)), shape=(2 * v.length,))
            return np.hypot(pairs[0::2], pairs[1::2])
        raise SessionError(f"vector {name} holds no data")
