"""One ngspice instance, driven command by command through libngspice.

The command benches (trim searches, corner loops) need decisions between
transients while the kit's models stay loaded: this module loads ngspice's
shared library once, sources a deck, and runs ngspice's own commands
(alterparam, reset, option, tran, meas) one at a time, reading vectors back
as NumPy arrays. Any line that ngspice prints as an error makes the next call
raise, so a failed simulation never reads as a result.
"""
import ctypes
import ctypes.util
import os

import numpy as np

_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


class _VecInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short), ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


class SpiceError(RuntimeError):
    """ngspice reported an error, or a vector that a bench needs is missing."""


_ERROR_MARKS = ("error", "fatal", "singular matrix", "timestep too small",
                "could not find a valid modelname", "unknown subckt", "no such vector")


SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            "set ngbehavior=hsa")


class Ngspice:
    """A single ngspice instance (the library holds one circuit at a time)."""

    def __init__(self, log_path=None):
        name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") \
            or "libngspice.so"
        self.lib = ctypes.CDLL(name)
        self.lines = []
        self.errors = []
        self.log = open(log_path, "w") if log_path else None
        self.exited = False
        self._cb = (_SendChar(self._on_char), _SendStat(lambda *a: 0), _Exit(self._on_exit))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        # libngspice reads no .spiceinit from the project's root: set what the
        # sign-off's decks run with (one thread, HSPICE-compatible parsing of
        # the kit, no model-check stop on the kit's known bad bins), before
        # any deck is read
        for setting in SETTINGS:
            self.cmd(setting)

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        low = line.lower()
        # ngspice's own notes on 'reset' and compatibility are not errors.
        if any(m in low for m in _ERROR_MARKS) and "no error" not in low:
            self.errors.append(line)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def cmd(self, command):
        """Run one ngspice command; raise SpiceError on any reported error."""
        start = len(self.lines)
        rc = self.lib.ngSpice_Command(command.encode())
        if rc != 0 or self.exited:
            self.errors.append(f"command failed ({rc}): {command}")
        if self.errors:
            raise SpiceError(f"{command}: " + " | ".join(self.errors[-5:]))
        return self.lines[start:]

    def source(self, deck_path):
        self.cmd(f"source {deck_path}")

    def vec(self, name):
        """A real vector of the current plot, as a NumPy array (copied)."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SpiceError(f"no vector {name!r} in the current plot")
        n = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(n,)).copy()

    def close(self):
        if self.log:
            self.log.close()
