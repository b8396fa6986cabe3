import fcntl

import pytest

from benches import nglib


@pytest.fixture
def one_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(nglib, "SLOTS", tmp_path)
    monkeypatch.setenv("NESKO_JOBS", "1")
    return tmp_path / "slot0"


def locked(path):
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def test_slot_held_for_the_run_and_freed_after(one_slot):
    with nglib._Slot():
        assert locked(one_slot)
    assert not locked(one_slot)


def test_slot_freed_when_the_run_raises(one_slot):
    with pytest.raises(RuntimeError):
        with nglib._Slot():
            raise RuntimeError("simulation failed")
    assert not locked(one_slot)


def test_jobs_from_environment(monkeypatch):
    monkeypatch.setenv("NESKO_JOBS", "3")
    assert nglib.jobs() == 3
    monkeypatch.setenv("NESKO_JOBS", "0")
    assert nglib.jobs() == 1
    monkeypatch.setenv("NESKO_JOBS", "three")
    with pytest.raises(ValueError):
        nglib.jobs()
