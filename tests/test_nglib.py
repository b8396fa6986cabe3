import fcntl
import threading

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


def test_lower_priorities_hold_back_while_a_higher_one_waits(one_slot, tmp_path):
    marker = open(tmp_path / "waiting.2.7.7", "a")
    fcntl.flock(marker, fcntl.LOCK_EX)
    assert nglib._waiting_above(0)
    assert nglib._waiting_above(1)
    assert not nglib._waiting_above(2)
    marker.close()


def test_marker_nobody_holds_is_removed(one_slot, tmp_path):
    (tmp_path / "waiting.1.7.7").touch()
    assert not nglib._waiting_above(0)
    assert not (tmp_path / "waiting.1.7.7").exists()


def test_waiting_run_leaves_no_marker(one_slot, tmp_path):
    with nglib._Slot(priority=2):
        assert locked(one_slot)
    assert not list(tmp_path.glob("waiting.*")) and not list(tmp_path.glob("new.*"))


def test_higher_priority_waits_while_slots_are_taken(one_slot, tmp_path):
    with nglib._Slot():
        entered = threading.Event()

        def wait():
            with nglib._Slot(priority=1):
                entered.set()

        thread = threading.Thread(target=wait)
        thread.start()
        while not list(tmp_path.glob("waiting.1.*")):
            assert thread.is_alive()
        assert nglib._waiting_above(0) and not entered.is_set()
    thread.join()
    assert entered.is_set()


# EXTRACTED CORE BY HAND

def test_extracted_core_replaces_the_schematic(tmp_path):
    extracted = tmp_path / "vco_core_merged.spice"
    extracted.write_text("* drawn\n.subckt vco_core p n vtune b0 b1 b2 vvar1 vvar2 vvar3 itail vdd vss\n"
                         "C1 p n 1f\n.ends vco_core\n")
    where = nglib.setup("tt", tmp_path / "run")
    nglib.use_extracted(where, extracted)
    text = where.netlist.read_text()
    assert text.count(".subckt vco_core ") == 1
    assert "C1 p n 1f" in text
    assert ".subckt vco_buf " in text and ".subckt bias " in text


def test_missing_or_garbled_extraction_fails(tmp_path):
    where = nglib.setup("tt", tmp_path / "run")
    with pytest.raises(nglib.SimulationError, match="make layout"):
        nglib.use_extracted(where, tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt vco_buf a b\n.ends\n")
    with pytest.raises(nglib.SimulationError, match="no vco_core"):
        nglib.use_extracted(where, garbled)


def test_every_kit_cell_in_use_is_extracted():
    """make stdcells extracts the cells listed in the Makefile: every kit cell that a circuit or deck names is there."""
    import re
    listed = re.search(r"(?ms)^STDCELL_NAMES = (.*?)(?<!\\)$", (nglib.ROOT / "Makefile").read_text()).group(1)
    listed = set(re.findall(r"sg13g2_\w+", listed))
    used = set()
    for path in [*(nglib.ROOT / "circuits").glob("*.sp"), *nglib.DECKS.glob("*.sp")]:
        used |= set(re.findall(r"\b(sg13g2_[a-z0-9]+_\d+)\b", path.read_text()))
    assert used and used <= listed, sorted(used - listed)


def test_simulate_needs_the_extracted_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(nglib, "STDCELLS", tmp_path / "missing.spice")
    where = nglib.Setup("tt", "tt", 1.2, 27.0, "", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(nglib.SimulationError, match="make stdcells"):
        nglib.simulate("lock_ramp", "lock_p", where)
