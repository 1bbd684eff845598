# ----------------------------------------------------------------------------
# ngshared.py  --  ngspice shared library with bench-driven sources
# ----------------------------------------------------------------------------
import ctypes
import ctypes.util
import os
import re
import threading
import time

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit")


class SpiceError(Exception):
    pass


class VecValues(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class VecValuesAll(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(VecValues)))]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                        ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(VecValuesAll), ctypes.c_int, ctypes.c_int,
                             ctypes.c_void_p)
SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
GET_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                              ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)


def library():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not path:
        raise SpiceError("the ngspice shared library (libngspice) was not found")
    return ctypes.CDLL(path)


class SharedSpice:
    """One ngspice instance. `source(name, time)` gives every EXTERNAL voltage source its value,
    and `accepted(time, values)` sees each accepted time point of the saved vectors."""

    def __init__(self, source, accepted):
        self.lib = library()
        self.source = source
        self.accepted = accepted
        self.log = []
        self.errors = []
        self.started = threading.Event()
        self.stopped = threading.Event()
        self.names = None
        self.failure = None
        self._callbacks = (SEND_CHAR(self._char), SEND_STAT(lambda *_: 0), EXIT(self._exit),
                           SEND_DATA(self._data), SEND_INIT(lambda *_: 0), BG_RUNNING(self._bg))
        self._sync = (GET_SOURCE(self._vsrc), GET_SOURCE(lambda *_: 0))
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        if self.lib.ngSpice_Init(*self._callbacks, None) != 0:
            raise SpiceError("ngSpice_Init failed")
        ident = ctypes.c_int(0)
        self.lib.ngSpice_Init_Sync(self._sync[0], self._sync[1], None, ctypes.byref(ident), None)

    # ---- callbacks
    def _char(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.log.append(line)
        if ERROR.search(line):
            self.errors.append(line.strip())
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        if not quit_request:
            self.errors.append(f"ngspice asked to exit with status {status}")
        return 0

    def _bg(self, not_running, ident, user):
        (self.stopped if not_running else self.started).set()
        return 0

    def _vsrc(self, value, moment, name, ident, user):
        try:
            value[0] = self.source(name.decode().lower(), moment)
        except Exception as error:  # noqa: BLE001 -- ngspice cannot carry a Python exception
            self.failure = self.failure or error
            value[0] = 0.0
        return 0

    def _data(self, data, count, ident, user):
        if self.failure:
            return 0
        try:
            vectors = data.contents.vecsa
            if self.names is None:
                self.names = [re.sub(r"^v\((.*)\)$", r"\1", vectors[i].contents.name.decode().lower())
                              for i in range(count)]
            values = {self.names[i]: vectors[i].contents.creal for i in range(count)}
            moment = values.pop("time")
            self.accepted(moment, values)
        except Exception as error:  # noqa: BLE001
            self.failure = error
        return 0

    # ---- commands
    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"ngspice refused '{text}'")

    def check(self):
        if self.failure:
            raise self.failure
        if self.errors:
            raise SpiceError("ngspice: " + "; ".join(self.errors[:4]))

    def run_until(self, finished, poll=0.02):
        """Run the loaded transient in the background until finished() or its end, then halt."""
        self.started.clear()
        self.stopped.clear()
        self.command("bg_run")
        self.started.wait()
        while not self.stopped.is_set() and not finished() and not self.failure:
            time.sleep(poll)
        if not self.stopped.is_set():
            self.command("bg_halt")
            self.stopped.wait()
        self.check()
