"""The pool and its ngspice runs: an error in one job leaves no run of the others behind."""
from __future__ import annotations

import os
import signal
from pathlib import Path

import pytest

from irva import ngspice
from irva.errors import IrvaError
from irva.session import run_pool

SLEEPERS = 3

# A stand-in for ngspice: it writes its pid under $IRVA_TEST_PIDS, named by its run
# folder. In any folder but `fails` it then writes one line to the fifo $IRVA_TEST_STARTED
# and sleeps on. In `fails` it opens the fifo for reading and writing (so that a sleeper
# that has written and closed it is no end of input), reads one line from each sleeper,
# blocking until the last has started, then reports the stand-in's error and exits 1. No
# clock is read: a sleeper whose run cannot start fails its job, and the pool's end
# kills the run that waits.
STAND_IN = f"""#!/bin/sh
name=$(basename "$PWD")
echo $$ > "$IRVA_TEST_PIDS/$name"
if [ "$name" = fails ]; then
  exec 3<>"$IRVA_TEST_STARTED"
  i=0
  while [ $i -lt {SLEEPERS} ]; do
    read line <&3 || exit 2
    i=$((i + 1))
  done
  echo "Error: the stand-in's failure, after $i sleepers started"
  exit 1
fi
echo "$name started" > "$IRVA_TEST_STARTED"
exec sleep 100000
"""


def _run_job(job):
    kit, folder = job
    return ngspice.run("* stand-in deck\n.end\n", Path(folder), kit, "cell", f"step {Path(folder).name}")


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def test_an_error_in_one_job_ends_every_run_of_the_pool(kit, tmp_path, monkeypatch):
    """Four jobs on four workers; three ngspice runs (stand-ins) sleep, the fourth fails
    once each has said it started. run_pool raises the failure, and by then no run of the
    pool is left running (each is reaped, not a zombie either)."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(STAND_IN)
    fake.chmod(0o755)
    pids = tmp_path / "pids"
    pids.mkdir()
    started_fifo = tmp_path / "started"
    os.mkfifo(started_fifo)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("IRVA_TEST_PIDS", str(pids))
    monkeypatch.setenv("IRVA_TEST_STARTED", str(started_fifo))
    monkeypatch.setenv("IRVA_JOBS", str(SLEEPERS + 1))
    jobs = [(kit, str(tmp_path / "run" / name)) for name in ["fails"] + [f"sleeps{k}" for k in range(SLEEPERS)]]
    started = []
    try:
        with pytest.raises(IrvaError, match=rf"^cell: step fails: ngspice exited 1 .*"
                                            rf"the stand-in's failure, after {SLEEPERS} sleepers started"):
            run_pool(_run_job, jobs)
        started = {p.name: int(p.read_text()) for p in pids.iterdir()}
        assert len(started) == SLEEPERS + 1, f"not every run started, so nothing is judged: {sorted(started)}"
        assert [name for name, pid in started.items() if _alive(pid)] == []
    finally:
        for p in pids.iterdir():
            try:
                os.kill(int(p.read_text()), signal.SIGKILL)
            except (ProcessLookupError, ValueError):
                pass
