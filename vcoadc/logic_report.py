"""Logic bench errors."""


class BenchError(RuntimeError):
    """A simulation, file or number that the bench needs is missing."""
