"""ngspice as a shared library, so that the kit loads once a run"""

import ctypes
import os
import re
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """ngspice reported an error or produced no result."""


# A failed operating point falls back to a transient one without an error, so that counts as one too
_ERROR = re.compile(r"^(stderr )?(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to find|"
                    r"no such vector|doAnalyses:|could not find|stepping failed|transient op", re.I)
_SINGULAR = re.compile(r"singular matrix", re.I)
_RECOVERED = re.compile(r"gmin stepping completed|source stepping completed", re.I)


def error_lines(lines):
    """Indices of the lines that show an error, a failed operating point or an unrecovered singular matrix.

    A singular matrix in one Newton step counts only when no completed stepping follows it, because
    the stepping that ngspice starts next solves the same point again.
    """
    found = []
    for index, line in enumerate(lines):
        if _ERROR.search(line):
            found.append(index)
        elif _SINGULAR.search(line) and not any(_RECOVERED.search(later) for later in lines[index + 1:]):
            found.append(index)
    return found


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice instance. Commands raise SimulationError on any error line."""

    def __init__(self, log_path=None):
        self.library = ctypes.CDLL(os.environ.get("KENTHAL_NGSPICE_LIB", "libngspice.so"))
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lines = []
        self.log = open(log_path, "a") if log_path else None
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)

        # start-up file, which loads the kit's compiled models
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not Path(folder, ".spiceinit").exists():
            raise SimulationError("SPICE_USERINIT_DIR names no .spiceinit, so the kit's models cannot load")
        for line in Path(folder, ".spiceinit").read_text().splitlines():
            if line.strip() and not line.startswith("*"):
                self.command(line.strip())

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, *_):
        self.lines.append(f"stderr error: ngspice quit with status {status}")
        return 0

    def command(self, text):
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        for index in error_lines(said)[:1]:
            detail = " ".join(said[index:index + 2])
            raise SimulationError(f"'{text[:60]}': {detail}")
        return said

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        data = np.ctypeslib.as_array(info.contents.realdata, shape=(info.contents.length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"vector {name} holds a value that is not a number")
        return data

    def complex_vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.compdata or info.contents.length <= 0:
            raise SimulationError(f"no complex vector {name}")
        pairs = ctypes.cast(info.contents.compdata, ctypes.POINTER(ctypes.c_double))
        data = np.ctypeslib.as_array(pairs, shape=(2 * info.contents.length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"vector {name} holds a value that is not a number")
        return data[0::2] + 1j * data[1::2]

    def alter(self, source, volts):
        self.command(f"alter {source} dc={volts:.6g}")

    def close(self):
        if self.log:
            self.log.close()
