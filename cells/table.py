"""Cell table reader."""

import re
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "table.tsv"


class TableError(Exception):
    pass


def read(path=TABLE):
    """Return {cell: (procedure, {option: value})} in table order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: the cell table is missing")
    cells = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split("\t")
        if len(fields) != 3:
            raise TableError(f"{path}:{number}: expected cell, procedure and options separated by tabs")
        cell, procedure, text = fields
        words = re.findall(r"\{[^{}]*\}|[^\s{}]+|[{}]", text)
        if any(word in "{}" for word in words):
            raise TableError(f"{path}:{number}: unbalanced braces in the options")
        if len(words) % 2 or not all(word.startswith("-") for word in words[::2]):
            raise TableError(f"{path}:{number}: options must come in pairs, -name value")
        words = [word[1:-1] if word.startswith("{") else word for word in words]
        if cell in cells:
            raise TableError(f"{path}:{number}: {cell} is listed twice")
        cells[cell] = (procedure, {name[1:]: value for name, value in zip(words[::2], words[1::2])})
    if not cells:
        raise TableError(f"{path}: the cell table lists no cells")
    return cells
