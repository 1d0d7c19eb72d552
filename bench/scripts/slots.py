# =============================================================================
# slots.py    Places for the conversions of conv64, shared by all its runs
# =============================================================================

# signoff starts every run of the converter's configuration at once, which put
# about 27 ngspice conversions on 8 cores. Side by side on this machine, 24 runs
# of the same deck cost 160.8 s of CPU each against 131 s for 8 (doc/attempts/
# ci-budget-5.md), so each conversion waits for a place of its own. A place is
# an exclusive lock on one file of a shared folder; the kernel drops the lock
# when its holder ends, however it ends.

import fcntl
import os
import time
from pathlib import Path


def places():
    """Cores that this process may use, and one more.

    The converter's configuration holds 25 conversions. With 8 places they
    would run in four rounds, the last of them one conversion alone on an
    otherwise idle machine; with 9 the third round is the last, 7 wide, and
    the one extra process costs little on 8 cores.
    """
    return len(os.sched_getaffinity(0)) + 1


class Slot:
    """One place, held from take() until release()."""

    def __init__(self, folder, count=None, poll=1.0):
        self.folder = Path(folder)
        self.count = count or places()
        self.poll = poll
        self.file = None
        self.index = None

    def try_take(self):
        """True if a free place was taken."""
        self.folder.mkdir(parents=True, exist_ok=True)
        for index in range(self.count):
            stream = open(self.folder / f"slot_{index}.lock", "a")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                stream.close()
                continue
            self.file, self.index = stream, index
            return True
        return False

    def take(self, stop=None):
        """Wait until a place is free and take it, or until the threading.Event stop is set (None)."""
        while not self.try_take():
            if stop is None:
                time.sleep(self.poll)
            elif stop.wait(self.poll):
                return None
        return self

    def release(self):
        if self.file:
            self.file.close()
            self.file, self.index = None, None
