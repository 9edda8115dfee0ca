"""One ngspice process driven through libngspice: one circuit, one mismatch draw."""

from __future__ import annotations

import ctypes
import ctypes.util
import os
import re
import sys
from typing import Iterable, Sequence

import numpy as np

OSDI_DIR = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Lines ngspice prints that mean the run cannot be trusted. A singular-matrix warning
# during gmin stepping is not among them: a switched-off DAC leg leaves a node held only
# by leakage, and the stepping that follows completes (the sweep's length is checked).
_FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|"
    r"no such vector|could not find|unknown (subckt|model|parameter)|"
    r"simulation\(s\) aborted|transient op failed",
    re.IGNORECASE,
)


class SimError(RuntimeError):
    """A simulation that did not complete, or a vector that is not there."""


class _VecInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


def _load_library() -> ctypes.CDLL:
    names = [os.environ.get("LIETRIM_LIBNGSPICE", ""), "libngspice.so.0", "libngspice.so"]
    found = ctypes.util.find_library("ngspice")
    if found:
        names.append(found)
    errors = []
    for name in names:
        if not name:
            continue
        try:
            return ctypes.CDLL(name)
        except OSError as exc:
            errors.append(f"{name}: {exc}")
    raise SimError("libngspice not found (" + "; ".join(errors) + ")")


class Ngspice:
    """The shared ngspice library.

    The kit draws its mismatch when a circuit is parsed, so a bench that must see one die
    loads it once and then only alters sources (codes, supply) and sweeps temperature. Every
    command's output is scanned, and an error, a failed analysis or a missing vector raises
    SimError."""

    _instance: "Ngspice | None" = None

    def __init__(self, log_path: str | os.PathLike | None = None) -> None:
        if Ngspice._instance is not None:
            raise SimError("libngspice holds one circuit per process; one Ngspice only")
        Ngspice._instance = self
        self.lib = _load_library()
        self.lines: list[str] = []
        self._mark = 0
        self._exited = False
        self._log = open(log_path, "w") if log_path else None
        # Keep the callbacks referenced for the library's lifetime.
        self._cb_print = _PRINT(self._on_print)
        self._cb_stat = _STAT(lambda s, i, p: 0)
        self._cb_exit = _EXIT(self._on_exit)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        rc = self.lib.ngSpice_Init(self._cb_print, self._cb_stat, self._cb_exit, None, None, None, None)
        if rc != 0:
            raise SimError(f"ngSpice_Init returned {rc}")
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SimError("PDK_ROOT is not set: the kit's OSDI models cannot be loaded")
        for name in OSDI_FILES:
            path = os.path.join(pdk, OSDI_DIR, name)
            if not os.path.isfile(path):
                raise SimError(f"missing OSDI model {path}")
            self.command(f"osdi {path}")

    # -- callbacks
    def _on_print(self, text, ident, user) -> int:
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user) -> int:
        self._exited = True
        return 0

    # -- commands
    def command(self, cmd: str) -> list[str]:
        """Run one ngspice command; raise SimError on any error it prints."""
        if self._exited:
            raise SimError("ngspice has exited")
        start = len(self.lines)
        rc = self.lib.ngSpice_Command(cmd.encode())
        out = self.lines[start:]
        bad = [l for l in out if _FATAL.search(l)]
        if rc != 0 or bad:
            raise SimError(f"'{cmd}' failed: " + " | ".join(bad or [f"return code {rc}"]))
        return out

    def load(self, netlist: Sequence[str]) -> None:
        """Load a circuit (title line first); the mismatch draw happens here, once."""
        lines = [l for l in netlist] + [".end"]
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        start = len(self.lines)
        rc = self.lib.ngSpice_Circ(arr)
        bad = [l for l in self.lines[start:] if _FATAL.search(l)]
        if rc != 0 or bad:
            raise SimError("circuit not loaded: " + " | ".join(bad or [f"return code {rc}"]))

    def vector(self, name: str) -> np.ndarray:
        """A real vector of the current plot, copied out."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimError(f"no vector '{name}'")
        v = info.contents
        if not v.v_realdata or v.v_length <= 0:
            raise SimError(f"vector '{name}' is empty or complex")
        data = np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SimError(f"vector '{name}' holds non-finite values")
        return data

    def alter_dc(self, source: str, value: float) -> None:
        self.command(f"alter {source} dc={value:.9g}")

    def dc_temp(self, t_start: float, t_stop: float, t_step: float,
                vectors: Iterable[str]) -> dict[str, np.ndarray]:
        """A DC sweep of temperature; returns the grid and the named vectors.

        t_start == t_stop gives one point (ngspice sweeps it once)."""
        self.command(f"dc temp {t_start:g} {t_stop:g} {t_step:g}")
        out = {"temp": self.vector("temp-sweep")}
        for name in vectors:
            out[name] = self.vector(name)
            if len(out[name]) != len(out["temp"]):
                raise SimError(f"vector '{name}' has {len(out[name])} points, the sweep {len(out['temp'])}")
        expected = int(round((t_stop - t_start) / t_step)) + 1 if t_stop != t_start else 1
        if len(out["temp"]) != expected:
            raise SimError(f"temperature sweep stopped after {len(out['temp'])} of {expected} points")
        return out


def read_lines(path: str | os.PathLike) -> list[str]:
    with open(path) as f:
        return f.read().splitlines()


def signoff_paths(prog: str) -> tuple[str, str, str] | None:
    """A command bench's $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; None, with the
    reason on stderr, when one is not set."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"])
    except KeyError as exc:
        print(f"{prog}: {exc.args[0]} is not set (run it through signoff)", file=sys.stderr)
        return None
