# Liberty tables from measured points

from dataclasses import dataclass

import numpy as np


class TableError(RuntimeError):
    pass


@dataclass
class Table:
    """values[i][j] belongs to index_1[i] and index_2[j]; a one-axis table has no index_2."""

    index_1: tuple
    index_2: tuple
    values: np.ndarray

    def at(self, first, second=None):
        i = self.index_1.index(first)
        return float(self.values[i] if not self.index_2 else self.values[i][self.index_2.index(second)])

    @property
    def middle(self):
        i = len(self.index_1) // 2
        return float(self.values[i] if not self.index_2 else self.values[i][len(self.index_2) // 2])


def axis(values, name):
    values = tuple(float(value) for value in values)
    if not values:
        raise TableError(f"{name} is empty")
    if len(set(values)) != len(values):
        raise TableError(f"{name} repeats a value: {values}")
    return tuple(sorted(values))


def assemble(points, index_1, index_2=None, name="table"):
    first = axis(index_1, f"{name} index_1")
    second = axis(index_2, f"{name} index_2") if index_2 is not None else ()
    keys = [(a, b) for a in first for b in second] if second else list(first)
    given = {tuple(float(v) for v in key) if second else float(key): value for key, value in points.items()}
    missing = [key for key in keys if key not in given]
    if missing:
        raise TableError(f"{name} lacks {len(missing)} of {len(keys)} points, first {missing[0]}")
    extra = set(given) - set(keys)
    if extra:
        raise TableError(f"{name} has points off its grid: {sorted(extra)[:3]}")
    values = np.array([float(given[key]) for key in keys])
    if not np.isfinite(values).all():
        raise TableError(f"{name} holds a value that is not finite")
    return Table(first, second, values.reshape(len(first), len(second)) if second else values)
