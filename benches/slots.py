"""Machine-wide slots for ngspice runs.

Every ngspice process of the benches and the model fit holds one slot while it computes. The
slots are lock files in one folder of the machine, so runs of different benches, corners and
project copies (signoff's fault runs) share them. There is one slot a core, at least two, so an
8-core machine runs its corners side by side. Runs compete for the shared cache and memory: on
the 8-core CI machine a 4.5 ns deck of the output path took 21.8 s of CPU with two ngspice runs
on the machine, 24.0 s with four and 30.2 s with eight. The CPU budget is set on 2 cores, where
two slots cost nothing extra; on 8 cores the same work costs more CPU and less wall time.
"""
import fcntl
import os
import tempfile
import time
from pathlib import Path

FOLDER = Path(tempfile.gettempdir()) / "lerka-quad-ngspice-slots"
POLL_S = 0.5


def count(cores=None):
    """Slots for a machine of `cores` cores (default: this process's usable cores)."""
    if cores is None:
        cores = len(os.sched_getaffinity(0))
    if cores < 1:
        raise ValueError(f"{cores} cores")
    return max(2, cores)


class Slot:
    """One slot, held from acquire() to release(); also a context manager. A process that dies
    drops its lock with its file handle."""

    def __init__(self, folder=FOLDER, slots=None):
        self.folder = Path(folder)
        self.slots = slots if slots is not None else count()
        self.handle = None
        self.index = None

    def try_acquire(self):
        """Take a free slot if there is one; True if held."""
        if self.handle is not None:
            raise RuntimeError("slot already held")
        self.folder.mkdir(parents=True, exist_ok=True)
        for k in range(self.slots):
            fd = os.open(self.folder / f"slot{k}", os.O_RDWR | os.O_CREAT, 0o666)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(fd)
                continue
            self.handle, self.index = fd, k
            return True
        return False

    def acquire(self):
        while not self.try_acquire():
            time.sleep(POLL_S)
        return self

    def release(self):
        if self.handle is None:
            raise RuntimeError("slot not held")
        os.close(self.handle)
        self.handle = self.index = None

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *exc):
        self.release()
        return False
