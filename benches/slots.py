import contextlib
import fcntl
import os
import threading
import time

# A command bench holds one of signoff's job slots, so its first simulation runs in that slot. Every
# further simulation at the same time takes a slot of a pool shared by all benches: a folder of lock
# files (JAVSPECPLL_POOL, JAVSPECPLL_POOL_SLOTS files) that tests/run.sh sizes so that both sign-offs'
# jobs and the pool together never outnumber the cores. Run by hand, a bench takes the cores it sees.
# The bench on CI's longest path sets priority and asks for a free slot ten times as often.
POLL_S = 0.5
PRIORITY_POLL_S = 0.05
priority = False

_own = threading.Semaphore(1)
_local = None
_lock = threading.Lock()


def _pool():
    folder = os.environ.get("JAVSPECPLL_POOL")
    if not folder:
        return None, 0
    count = int(os.environ.get("JAVSPECPLL_POOL_SLOTS", "0"))
    os.makedirs(folder, exist_ok=True)
    return folder, count


def _local_extra():
    global _local
    with _lock:
        if _local is None:
            _local = threading.Semaphore(max(1, len(os.sched_getaffinity(0)) - 1))
    return _local


def _take(folder, count):
    """A free slot's release, or None: the bench's own slot, else one of the pool's."""
    if _own.acquire(blocking=False):
        return _own.release
    if folder is None:
        extra = _local_extra()
        return extra.release if extra.acquire(blocking=False) else None
    for k in range(count):
        handle = open(os.path.join(folder, f"slot{k}"), "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle.close     # closing the file drops its lock
    return None


@contextlib.contextmanager
def slot():
    """Held while one simulation runs."""
    folder, count = _pool()
    while (release := _take(folder, count)) is None:
        time.sleep(PRIORITY_POLL_S if priority else POLL_S)
    try:
        yield
    finally:
        release()


# ONE MORE CORE
# python3 benches/slots.py COMMAND... runs COMMAND holding one slot of the pool beside the signoff job
# that started it, for a tool that runs on two cores (the stock flow).
if __name__ == "__main__":
    import subprocess
    import sys

    _own.acquire()
    with slot():
        sys.exit(subprocess.run(sys.argv[1:]).returncode)
