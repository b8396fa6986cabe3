import pytest

from benches import times


def test_walls_in_printed_order():
    log = "f_low_ghz = 5.6\nvco_wall_s = 1821.07\nblocks_wall_s = 2992.9\n# blocks_wall_s = 1\n"
    assert times.walls(log) == {"vco_wall_s": 1821.07, "blocks_wall_s": 2992.9}


def test_ngspice_seconds_sum_and_garbled_line(tmp_path):
    record = tmp_path / "ngspice_seconds.csv"
    record.write_text("vco_tune_0,100.5\ntransfer_16_+5,20\n")
    assert times.ngspice_seconds(record) == pytest.approx(120.5)
    assert times.ngspice_seconds(tmp_path / "none.csv") is None
    record.write_text("100.5\n")
    with pytest.raises(ValueError):
        times.ngspice_seconds(record)


def test_table_rows_and_missing_log(tmp_path):
    corner = tmp_path / "blocks" / "tt"
    corner.mkdir(parents=True)
    (corner / "command.log").write_text("blocks_wall_s = 600\n")
    (corner / "ngspice_seconds.csv").write_text("a,30\nb,12\n")
    stopped = tmp_path / "loop" / "ss"
    stopped.mkdir(parents=True)
    (stopped / "command.log").write_text("Traceback\n")
    text = times.table(tmp_path)
    assert "| blocks | tt | blocks 600 | 42 |" in text
    assert "| loop | ss | stopped, no wall time printed |  |" in text
    (corner / "command.log").unlink()
    with pytest.raises(ValueError):
        times.table(tmp_path)


def test_the_hand_written_part_after_the_table_is_kept():
    old = "# Bench times\n| old |\n" + times.END + "\n\n## Step checks\n\n| deck | 5 ps | 10 ps |\n"
    assert times.kept(old) == "\n\n## Step checks\n\n| deck | 5 ps | 10 ps |\n"
    assert times.kept("# Bench times\n| old |\n") == ""
