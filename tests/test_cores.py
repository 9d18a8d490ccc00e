import multiprocessing
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lib import cores  # noqa: E402

FORK = multiprocessing.get_context("fork")


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setenv("DRIQO_CORE_DIR", str(tmp_path / "pool"))
    return tmp_path


def hold(log, name, seconds, rank=None, started=None):
    if started is not None:
        os.environ["DRIQO_BENCH_START"] = str(started)
    with cores.core(rank):
        with open(log, "a") as out:
            out.write(f"{time.monotonic():.6f} start {name}\n")
        time.sleep(seconds)
        with open(log, "a") as out:
            out.write(f"{time.monotonic():.6f} end {name}\n")


def events(log):
    return [line.split() for line in Path(log).read_text().splitlines()]


def most_at_once(log):
    held = most = 0
    for _, kind, _ in sorted(events(log), key=lambda event: float(event[0])):
        held += 1 if kind == "start" else -1
        most = max(most, held)
    return most


def test_no_more_holders_than_tokens(pool, monkeypatch):
    monkeypatch.setenv("DRIQO_CORES", "2")
    log = pool / "log"
    workers = [FORK.Process(target=hold, args=(log, f"w{index}", 0.4)) for index in range(5)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    assert all(worker.exitcode == 0 for worker in workers)
    assert most_at_once(log) == 2
    assert len([event for event in events(log) if event[1] == "start"]) == 5


def test_lower_priority_number_goes_first(pool, monkeypatch):
    monkeypatch.setenv("DRIQO_CORES", "1")
    log = pool / "log"
    first = FORK.Process(target=hold, args=(log, "holder", 0.8, 5))
    first.start()
    time.sleep(0.3)
    late = FORK.Process(target=hold, args=(log, "normal", 0.1, 5))
    late.start()
    time.sleep(0.2)
    urgent = FORK.Process(target=hold, args=(log, "urgent", 0.1, 0))
    urgent.start()
    for worker in (first, late, urgent):
        worker.join()
    starts = [name for _, kind, name in events(log) if kind == "start"]
    assert starts == ["holder", "urgent", "normal"]


def test_equal_priorities_go_in_turn(pool, monkeypatch):
    monkeypatch.setenv("DRIQO_CORES", "1")
    log = pool / "log"
    workers = []
    for index in range(3):
        workers.append(FORK.Process(target=hold, args=(log, f"w{index}", 0.3, 5)))
        workers[-1].start()
        time.sleep(0.15)
    for worker in workers:
        worker.join()
    assert [name for _, kind, name in events(log) if kind == "start"] == ["w0", "w1", "w2"]


def test_bench_started_first_goes_first(pool, monkeypatch):
    monkeypatch.setenv("DRIQO_CORES", "1")
    log = pool / "log"
    first = FORK.Process(target=hold, args=(log, "holder", 0.8, 5, 100))
    first.start()
    time.sleep(0.3)
    late = FORK.Process(target=hold, args=(log, "later", 0.1, 5, 300))
    late.start()
    time.sleep(0.2)
    early = FORK.Process(target=hold, args=(log, "earlier", 0.1, 5, 200))
    early.start()
    for worker in (first, late, early):
        worker.join()
    assert [name for _, kind, name in events(log) if kind == "start"] == ["holder", "earlier", "later"]


def test_ticket_of_an_ended_process_is_removed(pool, monkeypatch):
    monkeypatch.setenv("DRIQO_CORES", "1")
    ended = subprocess.Popen(["true"])
    ended.wait()
    waiting = pool / "pool" / "waiting"
    waiting.mkdir(parents=True)
    stale = waiting / f"000-{0:020d}-{0:020d}-{ended.pid}-1"
    stale.touch()
    log = pool / "log"
    worker = FORK.Process(target=hold, args=(log, "after", 0.0))
    worker.start()
    worker.join(timeout=10)
    assert worker.exitcode == 0
    assert not stale.exists()


def test_token_is_freed_when_its_holder_dies(pool, monkeypatch):
    monkeypatch.setenv("DRIQO_CORES", "1")
    log = pool / "log"
    dying = FORK.Process(target=hold, args=(log, "dying", 30))
    dying.start()
    time.sleep(0.5)
    dying.kill()
    dying.join()
    worker = FORK.Process(target=hold, args=(log, "next", 0.0))
    worker.start()
    worker.join(timeout=10)
    assert worker.exitcode == 0


def test_core_count_below_one_fails(monkeypatch):
    monkeypatch.setenv("DRIQO_CORES", "0")
    with pytest.raises(ValueError):
        cores.core_count()


def test_default_count_is_this_process_cores(monkeypatch):
    monkeypatch.delenv("DRIQO_CORES", raising=False)
    assert cores.core_count() == len(os.sched_getaffinity(0))


def test_ranked_sets_and_restores_the_priority(monkeypatch):
    monkeypatch.setenv("DRIQO_PRIORITY", "5")
    with cores.ranked(0):
        assert cores.priority() == 0
    assert cores.priority() == 5
    monkeypatch.delenv("DRIQO_PRIORITY")
    with cores.ranked(1):
        assert cores.priority() == 1
    assert "DRIQO_PRIORITY" not in os.environ
