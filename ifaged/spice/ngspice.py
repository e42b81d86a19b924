import ctypes
import ctypes.util
import os
import re

import numpy as np


class SpiceError(RuntimeError):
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


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                             ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines that mean the last command did not do its work
_FAILURE = re.compile(
    r"(error|timestep too small|singular matrix|no convergence|"
    r"could not find|unknown|not found|aborted|failed)", re.IGNORECASE)
_BENIGN = re.compile(r"(warning: can't find the initialization file|"
                     r"reference value|no compatibility mode selected|"
                     r"using spice2poly)", re.IGNORECASE)


def library_path():
    path = os.environ.get("IFAGED_LIBNGSPICE")
    if path:
        return path
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise SpiceError("libngspice not found by the loader (set IFAGED_LIBNGSPICE to its path)")


class Session:
    """One libngspice instance; the caller keeps one per process."""

    _loaded = None

    def __init__(self):
        if Session._loaded is not None:
            raise SpiceError("libngspice holds global state: one session per process")
        self.lib = ctypes.CDLL(library_path())
        Session._loaded = self
        self.output = []
        self.exited = None
        self._callbacks = (
            _SendChar(self._on_char),
            _SendStat(lambda text, ident, user: 0),
            _ControlledExit(self._on_exit),
            _SendData(0),
            _SendInitData(0),
            _BGThreadRunning(lambda running, ident, user: 0),
        )
        self.lib.ngSpice_Init.argtypes = [
            _SendChar, _SendStat, _ControlledExit, _SendData, _SendInitData,
            _BGThreadRunning, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        status = self.lib.ngSpice_Init(*self._callbacks, None)
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")
        self.version = self._version()

    def _on_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def _version(self):
        self.command("version -s")
        for line in self.output:
            match = re.search(r"ngspice-(\S+)", line)
            if match:
                return match.group(1)
        raise SpiceError("ngspice did not report its version")

    def command(self, text):
        start = len(self.output)
        status = self.lib.ngSpice_Command(text.encode())
        lines = self.output[start:]
        if status != 0 or self.exited is not None:
            raise SpiceError(f"'{text}' failed: " + " | ".join(lines[-5:]))
        return lines

    def checked(self, text):
        lines = self.command(text)
        bad = [line for line in lines
               if _FAILURE.search(line) and not _BENIGN.search(line)]
        if bad:
            raise SpiceError(f"'{text}': " + " | ".join(bad[:5]))
        return lines

    def load(self, deck_text):
        lines = [line for line in deck_text.splitlines()]
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        start = len(self.output)
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        status = self.lib.ngSpice_Circ(array)
        messages = self.output[start:]
        bad = [line for line in messages
               if _FAILURE.search(line) and not _BENIGN.search(line)]
        if status != 0 or bad or self.exited is not None:
            raise SpiceError("deck did not load: " + " | ".join(bad[:5] or messages[-5:]))

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        vector = info.contents
        if not vector.real or vector.length <= 0:
            raise SpiceError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def transient(self, step, stop, max_step, vectors):
        self.command("destroy all")
        # the end is judged against the stop time as the command gives it to six digits
        stop = float(f"{stop:.6g}")
        self.checked(f"tran {step:.6g} {stop:.6g} 0 {max_step:.6g}")
        plot = self.lib.ngSpice_CurPlot().decode()
        if not plot.startswith("tran"):
            raise SpiceError(f"transient produced no data (plot {plot})")
        data = {"time": self.vector("time")}
        for name in vectors:
            data[name] = self.vector(name)
        if data["time"][-1] < stop - 0.5 * max_step:
            raise SpiceError(f"transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
        return data
