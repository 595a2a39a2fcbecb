# Datasheet row table

import pytest

from foretune import datasheet
from foretune.wrdata import MeasureError

TABLE = "tests/cases/datasheet/table.md"
LIMITS = "signoff/foretune.limits.toml"
CONFIG = "signoff/foretune.toml"


def test_rows_named_and_sourced(tmp_path):
    out = tmp_path / "rows.rst"
    assert datasheet.write(TABLE, LIMITS, CONFIG, str(out), "a test run") == 3
    text = out.read_text()
    assert "spec/table.md of a test run" in text
    assert '"loop_gain", "Small-signal loop gain' in text
    assert '"3.1", "V/V", "ss temp=85", "met on the schematic", "extracted core"' in text
    assert '"lut_reset"' in text and '"RTL in Icarus"' in text
    assert '"model_agreement"' in text and '"none"' in text


def test_unknown_row_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(open(TABLE).read().replace("Unknown outputs after reset in Icarus", "Something else"))
    with pytest.raises(MeasureError, match="Something else"):
        datasheet.write(str(table), LIMITS, CONFIG, str(tmp_path / "rows.rst"), "run")


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(MeasureError, match="columns"):
        datasheet.read_table(str(table))
    table.write_text("no table here\n")
    with pytest.raises(MeasureError, match="no table"):
        datasheet.read_table(str(table))
