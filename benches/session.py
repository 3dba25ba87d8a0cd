# ------------------------------------------------------------------------------
# session.py   one in-process ngspice run of the channel testbench
# ------------------------------------------------------------------------------
"""An ngspice session through libngspice. The circuit is read once, so a
mismatch sample keeps its draw while the code, supply and temperature are
changed between analyses."""

import ctypes
import ctypes.util
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SimulationError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice reports these in its output stream; any of them voids the run
_FATAL = ("error", "fatal", "singular matrix", "timestep too small", "could not find",
          "no such vector", "unknown subckt", "aborted")


def _library():
    name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so"
    try:
        return ctypes.CDLL(name)
    except OSError as error:
        raise SimulationError("libngspice not found: %s" % error) from error


class Session:
    """One ngspice instance. Output goes to log; a command whose output
    reports an error raises SimulationError."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = False
        self.lib = _library()
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat),
                           _EXIT(self._on_exit), _BG_RUNNING(self._on_bg))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, self._callbacks[3], None)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck",
                     "set norefvalue", "unset interactive"):
            self.command(line)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        if line.startswith("stdout "):
            line = line[7:]
        elif line.startswith("stderr "):
            line = line[7:]
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _on_bg(self, running, ident, user):
        return 0

    def command(self, line):
        start = len(self.lines)
        self.log.write("> %s\n" % line)
        status = self.lib.ngSpice_Command(line.encode())
        self.log.flush()
        news = self.lines[start:]
        bad = [x for x in news if any(word in x.lower() for word in _FATAL)
               and "warning" not in x.lower()]
        if status != 0 or self.exited or bad:
            raise SimulationError("ngspice failed on '%s': %s" % (line, " | ".join(bad[:3])))
        return news

    def source(self, deck_path):
        self.command("source %s" % deck_path)

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError("no vector %s" % name)
        vec = info.contents
        if not vec.realdata or vec.length <= 0:
            raise SimulationError("vector %s is empty or complex" % name)
        return numpy.ctypeslib.as_array(vec.realdata, shape=(vec.length,)).copy()

    def plot(self):
        name = self.lib.ngSpice_CurPlot()
        if not name:
            raise SimulationError("no current plot")
        return name.decode()

    def vector_names(self, plot=None):
        """Names of every vector in plot, the current one by default."""
        plot = plot or self.plot()
        names = self.lib.ngSpice_AllVecs(plot.encode())
        if not names:
            raise SimulationError("no plot %s" % plot)
        found = []
        index = 0
        while names[index]:
            found.append(names[index].decode())
            index += 1
        if not found:
            raise SimulationError("plot %s holds no vectors" % plot)
        return found

    def complex_vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.compdata or info.contents.length <= 0:
            raise SimulationError("no complex vector %s" % name)
        vec = info.contents
        pairs = ctypes.cast(vec.compdata, ctypes.POINTER(ctypes.c_double))
        data = numpy.ctypeslib.as_array(pairs, shape=(vec.length * 2,)).copy()
        return data[0::2] + 1j * data[1::2]

    def close(self):
        self.log.close()


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP")
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_%s unset" % ", SIGNOFF_".join(missing))
    corner = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    corner["vdd"] = float(corner["vdd"])
    corner["temp"] = float(corner["temp"])
    return corner


def report(figures):
    """Print figures as signoff reads them, one 'name = value' a line."""
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    sys.stdout.flush()
