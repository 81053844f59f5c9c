"""The processes Irva starts: ngspice runs, and the pool of workers that runs them.

Every ngspice run starts here, in a session (process group) of its own, and asks the
kernel to kill it when the worker that started it ends (PR_SET_PDEATHSIG). The process
that runs a pool adopts its workers' orphans (PR_SET_CHILD_SUBREAPER). At the first
error of any job the pool ends its workers (`Pool.terminate`: SIGTERM, whose default
action ends a worker at once, wherever it is); the kernel then kills each worker's run
and hands it to the pool's process, which reaps every one before `run_pool` raises. So no
ngspice of a pool outlives it: none goes on drawing CPU that no one counts, or overlaps
the next cell. (A Python handler of SIGTERM in the workers, killing their runs itself,
hung a pool: a signal that arrives just before a worker blocks on the pool's semaphore
runs its handler only when the wait ends, which it never does.)
"""
from __future__ import annotations

import ctypes
import os
import signal
import subprocess
from multiprocessing import Pool
from pathlib import Path

_PR_SET_PDEATHSIG = 1
_PR_SET_CHILD_SUBREAPER = 36


def _prctl(option: int, value: int) -> None:
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(option, value, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), f"prctl({option}) failed")


def _die_with(parent: int) -> None:
    """In a run's process before exec: SIGKILL when `parent` ends (and at once if it has
    ended already, between the fork and this call)."""
    _prctl(_PR_SET_PDEATHSIG, signal.SIGKILL)
    if os.getppid() != parent:
        os._exit(1)


def run(args: list[str], cwd, env: dict[str, str]) -> subprocess.CompletedProcess:
    """Run `args` to its end in a session of its own, its output captured, as
    subprocess.run does; killed with its group if this process is interrupted, and by the
    kernel if this process ends."""
    parent = os.getpid()
    proc = subprocess.Popen(args, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, start_new_session=True,
                            preexec_fn=lambda: _die_with(parent))
    try:
        out, err = proc.communicate()
    except BaseException:
        kill_group(proc.pid)
        proc.wait()
        raise
    return subprocess.CompletedProcess(args, proc.returncode, out, err)


def kill_group(pid: int) -> None:
    """Kill the process group `pid` leads (gone already: nothing to do)."""
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def _orphaned_runs() -> list[int]:
    """This process's children that lead a session of their own: runs of `run` whose
    worker has ended (this process adopted them), by /proc."""
    me, found = os.getpid(), []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue  # gone meanwhile
        pid, ppid, session = int(stat.parent.name), int(fields[1]), int(fields[3])
        if ppid == me and session == pid:
            found.append(pid)
    return found


def reap_orphaned_runs() -> None:
    """Kill every adopted run's group (the kernel has killed the run with its worker; its
    own children, if any, are killed here) and wait for it to end."""
    for pid in _orphaned_runs():
        kill_group(pid)
        try:
            os.waitpid(pid, 0)
        except ChildProcessError:
            pass


def pool_size() -> int:
    """Workers for ngspice runs: the cores this process may use (nproc); IRVA_JOBS overrides."""
    want = os.environ.get("IRVA_JOBS")
    return int(want) if want else len(os.sched_getaffinity(0))


def run_pool(fn, jobs: list) -> list:
    """fn(job) for every job, on pool_size() workers, results in the order they end. The
    first job to raise ends the pool, and with it every run of the other jobs."""
    if not jobs:
        return []
    n = min(pool_size(), len(jobs))
    if n <= 1:
        return [fn(j) for j in jobs]
    _prctl(_PR_SET_CHILD_SUBREAPER, 1)
    try:
        with Pool(n) as pool:
            return list(pool.imap_unordered(fn, jobs))
    finally:  # the pool has ended its workers (terminate joins them): reap their runs
        reap_orphaned_runs()
