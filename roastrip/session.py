# ============================================================================
# session.py   one ngspice session through libngspice
# ============================================================================

import ctypes
import os
import re
from pathlib import Path


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_FATAL = re.compile(r"^(stderr )?(Error|Fatal)\b|error:|simulation\(s\) aborted|interrupted due to error"
                    r"|Timestep too small|no such command|Unable to find definition", re.I)


class Session:
    """An ngspice session that keeps its circuit, and its mismatch draw, across runs.

    The library reads no start-up file of its own, so the commands of the one that
    the run's environment names (SPICE_USERINIT_DIR) are given first.
    """

    def __init__(self, log_path=None, library="libngspice.so"):
        self.lines = []
        self.log_path = Path(log_path) if log_path else None
        self._library = ctypes.CDLL(library)
        self._callbacks = (
            _SEND_CHAR(self._on_text),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _BACKGROUND(lambda running, ident, user: 0),
        )
        self.exited = False
        send_char, send_stat, on_exit, background = self._callbacks
        if self._library.ngSpice_Init(send_char, send_stat, on_exit, None, None, background, None) != 0:
            raise SimulationError("libngspice did not start")
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        for line in start_up_commands():
            self.command(line)

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log_path:
            with open(self.log_path, "a") as log:
                log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command; any error line that it prints raises SimulationError."""
        start = len(self.lines)
        self._library.ngSpice_Command(text.encode())
        errors = [line for line in self.lines[start:] if _FATAL.search(line.removeprefix("stdout ").strip())]
        if errors or self.exited:
            raise SimulationError(f"ngspice failed on '{text}': {'; '.join(errors[:3]) or 'the library exited'}")
        return self.lines[start:]

    def vector(self, name):
        """The values of a vector of the current plot, complex ones as complex numbers."""
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector '{name}'")
        length = info.contents.length
        if info.contents.real:
            return [info.contents.real[index] for index in range(length)]
        if info.contents.complex:
            pairs = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
            return [complex(pairs[2 * index], pairs[2 * index + 1]) for index in range(length)]
        raise SimulationError(f"ngspice's vector '{name}' holds no data")


def start_up_commands():
    """The commands of the start-up file that signoff writes for the run, or nothing outside a run."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"SPICE_USERINIT_DIR names {folder}, which has no .spiceinit")
    return [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]
