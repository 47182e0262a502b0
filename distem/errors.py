"""Errors every stage raises; each names the thing that is wrong."""


class DistemError(Exception):
    """A failure that names its cause (bad input, missing tool, failed run)."""


class NoKit(DistemError):
    """The process kit is not installed: tests report `nokit` and fail."""


class MissingTool(DistemError):
    """A program the flow needs is not on PATH."""


class ReportError(DistemError):
    """A tool's report lacks the summary line a parser expects."""
