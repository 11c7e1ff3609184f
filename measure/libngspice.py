"""One ngspice instance, driven command by command through libngspice.

A search (the trim code, say) needs Python's decisions between analyses while
the circuit, and so its mismatch draw, stays loaded in a single instance.
"""

import ctypes
import ctypes.util

import numpy as np

from .response import MeasurementError

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                        ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(Complex)),
        ("length", ctypes.c_int),
    ]


class Ngspice:
    """A loaded circuit; every command's output is kept in self.log."""

    def __init__(self, deck_lines):
        path = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self.lib = ctypes.CDLL(path)
        except OSError as error:
            raise MeasurementError(f"libngspice not found: {error}") from None
        self.log = []
        self.errors = []
        self.exited = False

        # keep the callbacks referenced for the library's lifetime
        self._callbacks = (
            SEND_CHAR(self._on_text), SEND_STAT(lambda *args: 0), EXIT(self._on_exit),
            SEND_DATA(lambda *args: 0), SEND_INIT(lambda *args: 0), BG_RUNNING(lambda *args: 0),
        )
        self.lib.ngSpice_Init(*self._callbacks, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        lines = [line.encode() for line in deck_lines] + [b".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        self.lib.ngSpice_Circ(array)
        self.check("loading the circuit")

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        if line.lstrip().lower().startswith("error"):
            self.errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def check(self, what):
        if self.errors or self.exited:
            found = " | ".join(self.errors[:3]) or "ngspice exited"
            raise MeasurementError(f"ngspice failed while {what}: {found}")

    def command(self, text):
        self.lib.ngSpice_Command(text.encode())
        self.check(text)

    @staticmethod
    def _strings(array):
        found = []
        index = 0
        while array and array[index]:
            found.append(array[index].decode())
            index += 1
        return found

    def plot_names(self):
        """Every plot, newest first."""
        self.lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        return self._strings(self.lib.ngSpice_AllPlots())

    def vector_names(self, plot):
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        return self._strings(self.lib.ngSpice_AllVecs(plot.encode()))

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise MeasurementError(f"vector {name} is missing")
        info = info.contents
        if info.real:
            return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        data = np.ctypeslib.as_array(info.complex, shape=(info.length,)).copy()
        return np.array([complex(value[0], value[1]) for value in data])
