"""The one way this package runs work in parallel processes.

A worker process may hold a libngspice session (one per process: the shared library is a process-wide
singleton, and a second model load in the same session is refused, see sim/session.py). A pool that reuses a
worker for a second task would hand that task a session that is already loaded, so every pool here starts a
fresh 'spawn' process for every task (``max_tasks_per_child=1``), whatever the ratio of tasks to processes.
tests/test_parallel.py checks that no other ProcessPoolExecutor is made in the package.
"""
from __future__ import annotations

import multiprocessing as mp
from concurrent.futures import ProcessPoolExecutor


def fresh_process_pool(jobs: int, **kw) -> ProcessPoolExecutor:
    """A process pool of at most ``jobs`` processes that gives every task a fresh spawned process."""
    return ProcessPoolExecutor(max_workers=max(1, int(jobs)), mp_context=mp.get_context("spawn"),
                               max_tasks_per_child=1, **kw)
