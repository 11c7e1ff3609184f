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
    """A loaded circuit; every command's output is kept in self.log.

    The library is started once in a process. A later instance loads its circuit into the same
    library and takes over its output.
    """

    _library = None
    _active = None

    def __init__(self, deck_lines):
        self.log = []
        self.exited = False
        if Ngspice._library is None:
            Ngspice._library = self._start()
        self.lib = Ngspice._library
        self.load(deck_lines)

    @classmethod
    def _start(cls):
        path = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            lib = ctypes.CDLL(path)
        except OSError as error:
            raise MeasurementError(f"libngspice not found: {error}") from None

        # keep the callbacks referenced for the library's lifetime
        cls._callbacks = (
            SEND_CHAR(cls._on_text), SEND_STAT(lambda *args: 0), EXIT(cls._on_exit),
            SEND_DATA(lambda *args: 0), SEND_INIT(lambda *args: 0), BG_RUNNING(lambda *args: 0),
        )
        lib.ngSpice_Init(*cls._callbacks, None)
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        return lib

    _loaded = False

    def load(self, deck_lines):
        """Load a circuit, which then takes the place of the one before it.

        The one before is removed first: each holds the kit's models, close to 1 GB.
        """
        Ngspice._active = self
        if Ngspice._loaded:
            self.command("remcirc")
        start = len(self.log)
        lines = [line.encode() for line in deck_lines] + [b".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        self.lib.ngSpice_Circ(array)
        Ngspice._loaded = True
        self.check("loading the circuit", start)

    @staticmethod
    def _on_text(text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        if Ngspice._active is not None:
            Ngspice._active.log.append(line)
        return 0

    @staticmethod
    def _on_exit(status, unload, quit_request, ident, user):
        if Ngspice._active is not None:
            Ngspice._active.exited = True
        return 0

    def check(self, what, start=0):
        errors = [line for line in self.log[start:] if line.lstrip().lower().startswith("error")]
        if errors or self.exited:
            found = " | ".join(errors[:3]) or "ngspice exited"
            raise MeasurementError(f"ngspice failed while {what}: {found}")

    def command(self, text):
        """Run one command; return the lines that it printed.

        Only this command's own errors fail it, so a failed analysis leaves the next one free to run.
        """
        Ngspice._active = self
        start = len(self.log)
        self.lib.ngSpice_Command(text.encode())
        self.check(text, start)
        return self.log[start:]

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

    def current_plot(self):
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        return self.lib.ngSpice_CurPlot().decode()

    def node_voltages(self, plot):
        """The last value of every node voltage in a plot, by node name."""
        found = {}
        for name in self.vector_names(plot):
            info = self.lib.ngGet_Vec_Info(f"{plot}.{name}".encode())
            # node voltages only: no branch currents, device-internal nodes or the scale
            if not info or "#" in name or name in ("time", "frequency") or info.contents.type != 3:
                continue
            found[name] = self.vector(f"{plot}.{name}")[-1].real
        return found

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
