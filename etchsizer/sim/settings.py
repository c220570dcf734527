"""The dynamic benches' stimulus and stated limits, one line each (their measurements: docs/decisions.md)."""
from __future__ import annotations

from .bench import TRAN_STEP_PS

SLEW_PS = 50.0                          # every input transition: a linear ramp of this (0-100 %)
STEP_PS = TRAN_STEP_PS                  # the fine step (print and maximum): the step study's reference
SUITE_STEP_PS, SUITE_MAX_STEP_PS = 10.0, 20.0   # print and maximum step of every .tran of the suites and the sizing loop
SOLVER = ".options klu"                 # the matrix solver of the suites' decks (tens of RC-extracted instances)
LOAD_FF = 5.0                           # output load of every bench (stated in each result)
REST_NS, SETUP_NS, EVAL_NS = 0.3, 0.6, 1.0   # logic bench steps
LOGIC_CHUNK = 3                         # vectors per logic instance (5.7 ns)
GLITCH_FRAC = 0.4                       # glitch amplitude, fraction of VDD (brief: >= 0.3)
GLITCH_PS = 300.0                       # glitch width at full amplitude (plus a ramp each side)
GLITCH_RAMP_PS = 30.0
VM_RESOLUTION = 0.001                   # V
Z_MOVE_FRAC = 0.10                      # Z may move at most this fraction of VDD in a margin test
HOLD_US = 10.0                          # leakage hold time (ff100)
WAVE_ROWS = 5
WAVE_PHASE_NS = 1.5                     # the stated precharge phase of the five-row wave at ss
SIZE_SPAN_MIN = 3.0                     # the sizing loop's range target (issue 16): a group's total width spans 1:3
SIZE_GAP_MAX = 0.10                     # ... with no gap between finger counts wider than this fraction
EVAL_LIMIT_SS_PS = 250.0                # stated evaluation-delay limit at ss (5 fF) for the keeper sweep
KEEPER_WEAK_L = (1.5, 2.0, 3.0, 4.0, 6.0)              # ff sweep (only values above the nominal l)
KEEPER_WEAK_W = (0.42, 0.55)                           # ff sweep (only values below the nominal w)
KEEPER_STRONG_L = (0.15, 0.25, 0.35, 0.5, 0.75)        # ss sweep (only values below the nominal l)
KEEPER_STRONG_W = (0.985, 1.5, 2.0)                    # ss sweep (only values above the nominal w)

DEFAULT_TESTS = {                       # the tests of a sign-off, per corner
    "tt": ("logic", "measure", "glitch", "charge_share"),
    "ss": ("logic", "measure", "glitch", "charge_share", "keeper_strong", "wave"),
    "ff": ("logic", "glitch", "charge_share", "keeper_weak"),
    "ff100": ("hold",),
}
