import pytest

from benches import results

TABLE = "| row | tt |\n|---|---|\n| power | 17.3 |\n"
SOURCES = {"power": "extracted layout"}


def test_table_copied_unchanged_between_markers():
    readme = f"intro\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    text = results.replace(readme, results.section(TABLE, "signoff run, commit abc1234", SOURCES))
    assert text.startswith("intro\n") and text.endswith("\ntail\n")
    assert "| row | Source | tt |" in text and "| power | extracted layout | 17.3 |" in text and "old" not in text
    assert "signoff run, commit abc1234" in text


def test_missing_markers_fail():
    with pytest.raises(ValueError):
        results.replace("no markers here\n", results.section(TABLE, "run", SOURCES))


def test_empty_table_fails():
    with pytest.raises(ValueError):
        results.section("nothing to show\n", "run", SOURCES)


def test_row_without_source_fails():
    with pytest.raises(ValueError, match="not a row"):
        results.section(TABLE.replace("power", "area"), "run", SOURCES)


def test_every_configured_row_has_one_source():
    sources = results.row_sources()
    assert sources["lowest frequency of the lowest band over the usable tuning window"] == "extracted layout"
    assert sources["highest closed-loop bandwidth over both modes after trim"] == "model"
    assert sources["outputs unknown after reset"] == "logic"
    assert set(sources.values()) == set(results.SOURCES)


def test_config_row_missing_from_the_map_fails():
    partial = {source: names[1:] for source, names in results.SOURCES.items()}
    with pytest.raises(ValueError, match="has no source"):
        results.row_sources(sources=partial)
