"""Sign-off configuration tests."""

import tomllib
from pathlib import Path

from cells import table

ROOT = Path(__file__).resolve().parent.parent


def test_every_table_cell_is_signed_off():
    configuration = tomllib.loads((ROOT / "signoff" / "crispcells.toml").read_text())
    listed = configuration["library"]["cells"]
    cells = list(table.read())
    assert sorted(set(cells) - set(listed)) == [], "cells of the table that signoff does not check"
    assert sorted(set(listed) - set(cells)) == [], "cells that signoff lists but the table does not build"
    assert len(listed) == len(set(listed)), "a cell listed twice"
