"""Shared-library ngspice session"""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

LIBRARY_CANDIDATES = ["/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0",
                      "/usr/lib/libngspice.so"]
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Lines that void an analysis. A singular matrix on the way through gmin or
# source stepping is not one of them, because stepping often recovers from it.
FAILURE_PATTERN = re.compile(
    r"\berror\b|no convergence|aborted|could not be simulated|fatal|could not find|"
    r"unknown (?:subckt|model|device)|can't find",
    re.IGNORECASE)


class SessionError(RuntimeError):
    """ngspice refused a command, failed an analysis or left a value unread."""


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def find_library():
    """Return the path of libngspice, from NGSPICE_LIBRARY or the usual places."""
    override = os.environ.get("NGSPICE_LIBRARY")
    if override:
        if not Path(override).is_file():
            raise SessionError(f"NGSPICE_LIBRARY={override} does not exist")
        return override
    for candidate in LIBRARY_CANDIDATES:
        if Path(candidate).is_file():
            return candidate
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    raise SessionError("libngspice not found")


def osdi_folder():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for kit in (pdk_root / "ihp-sg13g2", pdk_root):
        folder = kit / "libs.tech" / "ngspice" / "osdi"
        if folder.is_dir():
            return folder
    raise SessionError(f"no ihp-sg13g2 OSDI folder under {pdk_root}")


class Session:
    """One ngspice instance in this process, driven command by command."""

    def __init__(self, log_path=None):
        self.output = []
        self.exited = None
        self.log = open(log_path, "w") if log_path else None
        self.library = ctypes.CDLL(find_library())
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p

        # Keep the callbacks referenced, or ctypes frees them under ngspice
        self.callbacks = (SEND_CHAR(self._send_char), SEND_STAT(lambda text, number, user: 0),
                          CONTROLLED_EXIT(self._controlled_exit),
                          SEND_DATA(lambda data, count, number, user: 0),
                          SEND_INIT_DATA(lambda data, number, user: 0),
                          BACKGROUND_RUNNING(lambda running, number, user: 0))
        status = self.library.ngSpice_Init(*self.callbacks, None)
        if status != 0:
            raise SessionError(f"ngSpice_Init returned {status}")
        self.command("set num_threads=1")
        for model in OSDI_MODELS:
            self.command(f"osdi {osdi_folder() / model}")

    def _send_char(self, text, number, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _controlled_exit(self, status, immediate, quit, number, user):
        self.exited = status
        return 0

    def command(self, text):
        """Send one command and return the lines that it printed."""
        if self.exited is not None:
            raise SessionError(f"ngspice has exited with status {self.exited}")
        start = len(self.output)
        if self.log:
            self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        lines = self.output[start:]
        if status != 0 or self.exited is not None:
            raise SessionError(f"'{text}' failed: " + " | ".join(lines[-5:]))
        return lines

    def load(self, deck_path):
        lines = self.command(f"source {deck_path}")
        problems = [line for line in lines if FAILURE_PATTERN.search(line)]
        if problems:
            raise SessionError(f"loading {deck_path}: " + " | ".join(problems[:5]))

    def plot(self):
        name = self.library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def operating_point(self):
        """Run op and fail unless it made a fresh plot with no error message."""
        before = self.plot()
        lines = self.command("op")
        after = self.plot()
        problems = [line for line in lines if FAILURE_PATTERN.search(line)]
        if problems:
            raise SessionError("op failed: " + " | ".join(problems[:5]))
        if not after.startswith("op") or after == before:
            raise SessionError(f"op made no new plot (was {before!r}, now {after!r})")
        return after

    def value(self, name):
        """Read one real value from the current plot."""
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SessionError(f"no vector {name} in plot {self.plot()}")
        vector = pointer.contents
        if vector.v_length != 1 or not vector.v_realdata:
            raise SessionError(f"vector {name} holds {vector.v_length} real values, not one")
        return float(vector.v_realdata[0])

    def close(self):
        if self.log:
            self.log.close()
            self.log = None
