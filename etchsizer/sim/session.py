"""A ctypes wrapper around libngspice: one simulator session per process.

libngspice is a process-global singleton: the shared library holds one set of
circuits, one output stream and one background thread for the whole process,
and it cannot be unloaded or re-initialised cleanly.  Hence:

* one process holds one `NgSpice` session (`get_session()` returns it; a second
  `NgSpice(...)` in the same process raises EtchError);
* a session loads the sky130 models once.  Sourcing a second deck with the
  model `.lib` in the same session piles the models up, so `load()` refuses a
  second model load unless told otherwise, and `model_loads` counts them so
  callers can prove "1 per session";
* parallel work (many cells, many corners) runs in separate processes
  (multiprocessing with the "spawn" start method), one session each.

ngspice reads `.spiceinit` from the current folder inside `ngSpice_Init`
(checked on this machine: a `.spiceinit` created after init is never read), so
`NgSpice(rundir)` writes `rundir/.spiceinit` (spiceinit.py: the kit's spinit and one OpenMP
thread), chdirs into
`rundir` for `ngSpice_Init` and then returns to the caller's folder (the
settings stay in force).  Decks and commands must therefore use absolute paths
(`.include`, `.lib`, `write`, `wrdata`).

Parameter sweeps within a loaded circuit: `alterparam(name, value)` then
`reset()` rebuilds the circuit without re-reading the models (timings: docs/decisions.md).
"""
from __future__ import annotations

import ctypes
import ctypes.util
import os
import re
import threading
import time
from pathlib import Path

import numpy as np

from ..errors import EtchError, ToolError
from ..tools import spice_models
from .spiceinit import write_spiceinit

LIB_DEFAULT = "/usr/local/lib/libngspice.so"

# corner name -> (model corner, temperature in C, supply in V)
CORNERS: dict[str, tuple[str, float, float]] = {
    "tt": ("tt", 25.0, 1.8),
    "ss": ("ss", 100.0, 1.6),
    "ff": ("ff", 25.0, 1.95),
    "ff100": ("ff", 100.0, 1.95),  # hot fast corner: leakage hold of the dynamic cells (sim/dynamic.py)
}


def corner_info(corner: str) -> tuple[str, float, float]:
    try:
        return CORNERS[corner]
    except KeyError:
        raise EtchError(f"unknown corner '{corner}': use one of {', '.join(CORNERS)}") from None


# the include files of the kit's `.lib <corner>` section that hold its continuous models (every FET, BJT,
# diode, resistor and capacitor model, with their corner parameters); the section's other includes are the
# legacy discrete models (RF devices, vpp capacitors, SONOS, SRAM: corners/ and rescap/)
CONTINUOUS = "continuous/"
MODELS_MARK = "continuous/models_fet.spice"      # a deck holding this include loads the models
_model_cache: dict[str, list[str]] = {}


def models(corner: str) -> list[str]:
    """The deck lines that load the kit's models for `corner`: the `.param` lines and the `continuous/`
    includes of the `.lib <corner>` section of the kit's combined sky130.lib.spice, as absolute paths, without
    the section's legacy discrete models (corners/, rescap/), which no cell of ours uses and which take
    nearly all of the load time (docs/decisions.md). Every model a cell uses is defined by the same file as
    under the whole `.lib` line; the independent re-simulation (char/resim.py) loads the whole section."""
    lib_corner, _, _ = corner_info(corner)
    if lib_corner in _model_cache:
        return list(_model_cache[lib_corner])
    lib = spice_models()
    lines, inside, found = [], False, False
    for raw in lib.read_text(errors="replace").splitlines():
        t = raw.split()
        if not t:
            continue
        key = t[0].lower()
        if key == ".lib" and len(t) == 2 and t[1] == lib_corner:
            inside = found = True
        elif key == ".endl" and inside:
            inside = False
            break
        elif inside and key == ".param":
            lines.append(raw.strip())
        elif inside and key in (".include", ".inc"):
            path = raw.split(None, 1)[1].strip().strip("'\"")
            if path.startswith(CONTINUOUS):
                lines.append(f".include {(lib.parent / path).resolve()}")
    if not found or inside:
        raise ToolError(f"{lib} has no complete '.lib {lib_corner}' section: reinstall the sky130A kit")
    if not any(l.endswith(MODELS_MARK) for l in lines):
        raise ToolError(f"the '.lib {lib_corner}' section of {lib} includes no {MODELS_MARK}: the kit's model "
                        "layout changed; read it and update etchsizer/sim/session.py models()")
    _model_cache[lib_corner] = lines
    return list(lines)


def corner_header(corner: str) -> list[str]:
    """Model lines, temperature and supply parameter for a deck at `corner`."""
    _, temp, vdd = corner_info(corner)
    return models(corner) + [f".temp {temp:g}", f".param vdd={vdd:g}"]


# --- ctypes declarations (ngspice/sharedspice.h) ---------------------------

class _NgComplex(ctypes.Structure):
    _fields_ = [("cx_real", ctypes.c_double), ("cx_imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(_NgComplex)),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_VF_REAL = 1 << 0
_VF_COMPLEX = 1 << 1

_ERROR_RE = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|unknown subckt|"
                       r"no such vector|singular matrix|timestep too small|"
                       r"simulation\(s\) aborted|unable to find definition", re.I)


def find_library() -> str:
    """Path of libngspice; ToolError if it is not installed."""
    env = os.environ.get("NGSPICE_LIBRARY_PATH")
    for cand in (env, LIB_DEFAULT, ctypes.util.find_library("ngspice")):
        if not cand:
            continue
        if os.path.isabs(cand) and not os.path.exists(cand):
            continue
        return cand
    raise ToolError("libngspice not found: build ngspice with --with-ngshared (installs "
                    f"{LIB_DEFAULT}) or set NGSPICE_LIBRARY_PATH")


_SESSION: "NgSpice | None" = None
_LOCK = threading.Lock()


def get_session(rundir: Path | str | None = None) -> "NgSpice":
    """The process's one session, created on first use in `rundir` (default: a new folder under BUILD/sim)."""
    global _SESSION
    with _LOCK:
        if _SESSION is None:
            _SESSION = NgSpice(rundir, _from_get=True)
        return _SESSION


def has_session() -> bool:
    return _SESSION is not None


class NgSpice:
    """One libngspice session.  Use `get_session()`; see the module docstring for the one-per-process rule."""

    def __init__(self, rundir: Path | str | None = None, *, _from_get: bool = False, lib: str | None = None):
        global _SESSION
        if not _from_get:
            with _LOCK:
                if _SESSION is not None:
                    raise EtchError("libngspice is already initialised in this process: use "
                                    "etchsizer.sim.session.get_session() or run the work in a subprocess")
                _SESSION = self  # reserve
        try:
            self._init(rundir, lib)
        except BaseException:
            if not _from_get:
                _SESSION = None
            raise

    def _init(self, rundir, lib):
        if rundir is None:
            from ..tools import BUILD
            rundir = BUILD / "sim" / f"session-{os.getpid()}"
        self.rundir = Path(rundir).resolve()
        self.rundir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.rundir)

        path = lib or find_library()
        try:
            self._lib = ctypes.CDLL(path, mode=ctypes.RTLD_GLOBAL)
        except OSError as e:
            raise ToolError(f"cannot load libngspice from {path} ({e}): reinstall ngspice with --with-ngshared") from None
        L = self._lib
        L.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, _SendData, _SendInitData,
                                   _BGThreadRunning, ctypes.c_void_p]
        L.ngSpice_Init.restype = ctypes.c_int
        L.ngSpice_Command.argtypes = [ctypes.c_char_p]
        L.ngSpice_Command.restype = ctypes.c_int
        L.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        L.ngSpice_Circ.restype = ctypes.c_int
        L.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        L.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        L.ngSpice_CurPlot.argtypes = []
        L.ngSpice_CurPlot.restype = ctypes.c_char_p
        L.ngSpice_AllPlots.argtypes = []
        L.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        L.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        L.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        L.ngSpice_running.argtypes = []
        L.ngSpice_running.restype = ctypes.c_bool

        self.stdout: list[str] = []
        self.stderr: list[str] = []
        self.model_loads = 0
        self.loads = 0
        self.exited = False
        self._bg_running = False
        self._out_lock = threading.Lock()

        def send_char(text, ident, user):
            line = text.decode(errors="replace") if text else ""
            with self._out_lock:
                if line.startswith("stderr "):
                    self.stderr.append(line[7:])
                elif line.startswith("stdout "):
                    self.stdout.append(line[7:])
                else:
                    self.stdout.append(line)
            return 0

        def send_stat(text, ident, user):
            return 0

        def controlled_exit(status, unload, quit_, ident, user):
            self.exited = True
            return 0

        def bg_running(not_running, ident, user):
            self._bg_running = not not_running
            return 0

        # keep references: ctypes callbacks must outlive the library's use of them
        self._cbs = (_SendChar(send_char), _SendStat(send_stat), _ControlledExit(controlled_exit),
                     _SendData(0), _SendInitData(0), _BGThreadRunning(bg_running))
        cwd = os.getcwd()
        os.chdir(self.rundir)  # .spiceinit is read from the cwd during ngSpice_Init (only then)
        try:
            rc = L.ngSpice_Init(*self._cbs, None)
        finally:
            os.chdir(cwd)
        if rc != 0:
            raise ToolError(f"ngSpice_Init failed with code {rc}: check the libngspice install ({path})")
        self.lib_path = path

    # --- output ------------------------------------------------------------
    def take_output(self) -> tuple[list[str], list[str]]:
        """Return and clear the stdout/stderr lines collected so far."""
        with self._out_lock:
            out, err = self.stdout, self.stderr
            self.stdout, self.stderr = [], []
        return out, err

    def _errors_since(self, n_err: int, n_out: int) -> list[str]:
        with self._out_lock:
            lines = self.stderr[n_err:] + self.stdout[n_out:]
        return [l for l in lines if _ERROR_RE.search(l)]

    def _check_alive(self):
        if self.exited:
            raise ToolError("ngspice quit inside this process (fatal error earlier): start a new process "
                            "for further simulation")

    # --- commands ------------------------------------------------------------
    def cmd(self, command: str, check: bool = True) -> list[str]:
        """Run one ngspice command synchronously; return the stdout lines it printed."""
        self._check_alive()
        n_err, n_out = len(self.stderr), len(self.stdout)
        rc = self._lib.ngSpice_Command(command.encode())
        self._wait_bg()
        self._check_alive()
        if check:
            errs = self._errors_since(n_err, n_out)
            if rc != 0 or errs:
                first = errs[0].strip() if errs else f"return code {rc}"
                raise ToolError(f"ngspice command '{command}' failed: {first}: fix the deck or the command")
        with self._out_lock:
            return list(self.stdout[n_out:])

    def load(self, deck_lines: list[str], *, allow_model_reload: bool = False) -> float:
        """Source a deck (title line first, `.end` appended if missing) via ngSpice_Circ; return seconds spent.

        A deck that loads the kit's model library counts in `model_loads`; a second such
        load in one session is refused (it piles models up) unless allow_model_reload.
        """
        self._check_alive()
        lines = [l.rstrip("\n") for l in deck_lines]
        if not lines or not lines[-1].strip().lower().startswith(".end") or \
                lines[-1].strip().lower().startswith(".ends"):
            lines.append(".end")
        models_file = str(spice_models())
        has_models = any(l.lstrip().lower().startswith((".lib", ".include", ".inc")) and
                         (Path(models_file).name in l or l.rstrip().endswith(MODELS_MARK)) for l in lines)
        if has_models and self.model_loads and not allow_model_reload:
            raise EtchError(f"this session already loaded the sky130 models {self.model_loads} time(s): "
                            "re-sourcing piles them up; use alterparam/reset or a new process")
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        n_err, n_out = len(self.stderr), len(self.stdout)
        t0 = time.perf_counter()
        rc = self._lib.ngSpice_Circ(arr)
        dt = time.perf_counter() - t0
        self._check_alive()
        errs = self._errors_since(n_err, n_out)
        if rc != 0 or errs:
            first = errs[0].strip() if errs else f"return code {rc}"
            raise ToolError(f"ngspice could not load the deck: {first}: fix the netlist")
        self.loads += 1
        if has_models:
            self.model_loads += 1
        self.last_load_seconds = dt
        return dt

    def _wait_bg(self):
        # no time limit: an analysis is bounded by its own step limits (tstop / maximum step, ngspice's
        # "timestep too small"), and a verdict never depends on wall-clock time
        time.sleep(0.001)
        while self._lib.ngSpice_running() or self._bg_running:
            time.sleep(0.002)

    def run(self, analysis: str | None = None, *, bg: bool = False) -> float:
        """Run the deck's analyses (or `analysis`, e.g. 'tran 5p 10n'); blocks until done; returns seconds.

        bg=True runs in ngspice's background thread and polls until it ends.
        """
        self._check_alive()
        command = analysis or "run"
        n_err, n_out = len(self.stderr), len(self.stdout)
        t0 = time.perf_counter()
        if bg:
            if analysis is not None:
                # ngspice has no bg_<analysis>; `bg_run` runs the deck's own analyses
                raise EtchError("run(analysis, bg=True) is not supported: put the analysis in the deck and call run(bg=True)")
            # set before the command: the BGThreadRunning callback clears it when the thread ends. Polling for
            # the thread to appear instead returned early on a loaded machine (the thread had not started yet)
            self._bg_running = True
            if self._lib.ngSpice_Command(b"bg_run") != 0:
                self._bg_running = False
                raise ToolError("ngspice refused bg_run: check the loaded deck")
            self._wait_bg()
        else:
            self._lib.ngSpice_Command(command.encode())
        dt = time.perf_counter() - t0
        self._check_alive()
        errs = self._errors_since(n_err, n_out)
        if errs:
            raise ToolError(f"ngspice simulation failed: {errs[0].strip()}: fix the deck or the analysis")
        self.last_run_seconds = dt
        return dt

    def alterparam(self, name: str, value: float | str):
        """Set a deck .param; takes effect after reset()."""
        self.cmd(f"alterparam {name}={value}")

    def reset(self):
        """Rebuild the loaded circuit (applies alterparam) without re-reading the models."""
        self.cmd("reset")

    # --- vectors -------------------------------------------------------------
    def cur_plot(self) -> str:
        p = self._lib.ngSpice_CurPlot()
        return p.decode() if p else ""

    def plots(self) -> list[str]:
        return _strlist(self._lib.ngSpice_AllPlots())

    def vecs(self, plot: str | None = None) -> list[str]:
        return _strlist(self._lib.ngSpice_AllVecs((plot or self.cur_plot()).encode()))

    def set_plot(self, plot: str):
        self.cmd(f"setplot {plot}")

    def vec(self, name: str, plot: str | None = None) -> np.ndarray:
        """A vector as a numpy array (a copy).  `plot` or a 'plot.name' prefix selects the plot (e.g. 'tran1.v(y)')."""
        self._check_alive()
        full = f"{plot}.{name}" if plot else name
        p = self._lib.ngGet_Vec_Info(full.encode())
        if not p:
            where = plot or self.cur_plot()
            raise EtchError(f"no vector '{name}' in plot {where}: use one of {', '.join(self.vecs(plot)[:20])}")
        v = p.contents
        n = v.v_length
        if v.v_realdata:
            return np.ctypeslib.as_array(v.v_realdata, shape=(n,)).copy() if n else np.zeros(0)
        if v.v_compdata:
            raw = np.ctypeslib.as_array(ctypes.cast(v.v_compdata, ctypes.POINTER(ctypes.c_double)), shape=(2 * n,))
            return (raw[0::2] + 1j * raw[1::2]).copy()
        return np.zeros(0)


def _strlist(pp) -> list[str]:
    out = []
    if not pp:
        return out
    i = 0
    while pp[i]:
        out.append(pp[i].decode())
        i += 1
    return out
