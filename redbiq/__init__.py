"""Redbiq: measurements, bench post-processing, trim and model (docs/python.md)."""


class DataError(Exception):
    """A missing, garbled or unusable input: the caller exits non-zero with this message."""
