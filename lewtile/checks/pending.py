"""Misses of the project's own checks that stand on the pending list

A check that reports a figure not yet met may be given the pending list
(signoff/pending). A miss whose key is a row of the list is a listed miss and
does not fail the check; a row of the check's own prefix under which nothing
misses fails it, because a row is removed as soon as nothing fails under it.
"""

import os


class PendingError(RuntimeError):
    pass


def read(path):
    """The keys of the pending list: the first word of every row."""
    if not os.path.isfile(path):
        raise PendingError(f"{path}: no pending list")
    with open(path) as handle:
        return {line.split()[0] for line in handle if line.strip() and not line.startswith("#")}


def settle(misses, listed, prefix):
    """Split misses by the list: (unlisted misses, listed misses, stale rows).

    misses maps a key, such as lewtile:wiring:x1p, to its sentence; only rows
    that start with prefix can be stale.
    """
    unlisted = {key: text for key, text in misses.items() if key not in listed}
    kept = {key: text for key, text in misses.items() if key in listed}
    stale = sorted(key for key in listed if key.startswith(prefix) and key not in misses)
    return unlisted, kept, stale
