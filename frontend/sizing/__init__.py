"""gm/ID sizing."""

from .size import Point, Sized, SizingError, size, worst
from .table import Table, TableError, Tables
