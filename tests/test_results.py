import pytest

from benches import results

TABLE = "| row | tt |\n|---|---|\n| power | 17.3 |\n"


def test_table_copied_unchanged_between_markers():
    readme = f"intro\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    text = results.replace(readme, results.section(TABLE, "signoff run, commit abc1234"))
    assert text.startswith("intro\n") and text.endswith("\ntail\n")
    assert TABLE.strip() in text and "old" not in text
    assert "signoff run, commit abc1234" in text


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        results.replace("no markers here\n", results.section(TABLE, "run"))


def test_empty_table_fails():
    with pytest.raises(ValueError):
        results.section("nothing to show\n", "run")
