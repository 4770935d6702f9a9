# ============================================================
# ngspice.py -- one shared ngspice session through libngspice
# ============================================================

import ctypes
import ctypes.util
import os
import re

import numpy as np

from .measure import MeasurementError

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"could not find a valid modelname|unable to open|undefined parameter", re.I)


class SimulationError(MeasurementError):
    """ngspice reported an error, or a vector is missing."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not path:
        raise SimulationError("libngspice not found (set NGSPICE_LIBRARY)")
    return ctypes.CDLL(path)


class Session:
    """One ngspice in this process. Every command's output goes to the log,
    and any error line in it raises SimulationError."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = False
        self.lib = _library()
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # the callbacks must outlive the session
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *_: 0), _EXIT(self._exit), None, None,
                           _BG_RUNNING(lambda *_: 0))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                              self._callbacks[5], None)
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set noaskquit"):
            self.command(line)

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = True
        self.log.write(f"ngspice exited with status {status}\n")
        return 0

    def command(self, line):
        start = len(self.lines)
        self.log.write(f"> {line}\n")
        self.lib.ngSpice_Command(line.encode())
        self.log.flush()
        errors = [text for text in self.lines[start:] if ERROR.search(text)]
        if errors or self.exited:
            raise SimulationError(f"ngspice: '{line}' gave: {'; '.join(errors[:3]) or 'an exit'}")
        return self.lines[start:]

    def source(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no real vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        self.log.close()
