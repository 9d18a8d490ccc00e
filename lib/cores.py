"""A pool of core tokens shared by every simulator of a sign-off run, like make's jobserver.

signoff starts one bench a slot, and some benches start two or three simulators of their own, so without a
bound the host runs more simulators than it has cores. Each then takes more CPU for the same deck (the CI time
note measures about 40% more at twice as many simulators as cores). A simulator therefore runs only while it
holds a token: one of DRIQO_CORES lock files (the cores this process may use, by default) in DRIQO_CORE_DIR
(build/cores under the project's root, by default). A waiter takes a ticket named by its priority, the time
its bench started and the time it arrived; only the first ticket in that order may take a free token. Lower
priorities go first, and among equal ones the bench that started first, so a bench waits only for those that
started before it, as it would for signoff's slots. The kernel drops a token's lock when its holder ends,
however it ends, and a ticket whose process has ended is removed by the next waiter that sees it.

The pool changes when a deck runs, never what it computes.
"""

import fcntl
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_PRIORITY = 5
POLL_S = 0.1

# a bench's worker processes inherit its start
os.environ.setdefault("DRIQO_BENCH_START", str(time.time_ns()))


def core_count():
    value = os.environ.get("DRIQO_CORES")
    if value:
        count = int(value)
        if count < 1:
            raise ValueError(f"DRIQO_CORES is {value}, and at least one core is needed")
        return count
    return len(os.sched_getaffinity(0))


def pool_folder():
    return Path(os.environ.get("DRIQO_CORE_DIR") or ROOT / "build" / "cores")


def priority():
    """This process's priority, from DRIQO_PRIORITY: lower goes first."""
    return int(os.environ.get("DRIQO_PRIORITY", DEFAULT_PRIORITY))


@contextmanager
def ranked(rank):
    """DRIQO_PRIORITY for the body, and for every process forked in it."""
    before = os.environ.get("DRIQO_PRIORITY")
    os.environ["DRIQO_PRIORITY"] = str(rank)
    try:
        yield
    finally:
        if before is None:
            del os.environ["DRIQO_PRIORITY"]
        else:
            os.environ["DRIQO_PRIORITY"] = before


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _tickets(folder):
    """Tickets of live waiters, first first; those of ended processes are removed."""
    live = []
    for path in folder.iterdir():
        try:
            rank, started, arrived, pid, _ = path.name.split("-")
            key = (int(rank), int(started), int(arrived), int(pid))
        except ValueError:
            continue
        if _alive(key[3]):
            live.append((key, path.name))
        else:
            path.unlink(missing_ok=True)
    return [name for _, name in sorted(live)]


def _take(tokens, count):
    """An open, locked token file, or None when every token is held."""
    for index in range(count):
        handle = open(tokens / f"core{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextmanager
def core(rank=None):
    """Hold one core token for the body; waits for it in order of priority, bench start and arrival."""
    rank = priority() if rank is None else rank
    if rank < 0:
        raise ValueError(f"priority {rank} is below 0")
    count = core_count()
    folder = pool_folder()
    waiting = folder / "waiting"
    tokens = folder / "tokens"
    waiting.mkdir(parents=True, exist_ok=True)
    tokens.mkdir(parents=True, exist_ok=True)
    started = int(os.environ["DRIQO_BENCH_START"])
    ticket = waiting / f"{rank:03d}-{started:020d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_native_id()}"
    ticket.touch()
    handle = None
    try:
        while handle is None:
            if not ticket.exists():
                ticket.touch()
            queue = _tickets(waiting)
            if queue and queue[0] == ticket.name:
                handle = _take(tokens, count)
            if handle is None:
                time.sleep(POLL_S)
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield
    finally:
        handle.close()
