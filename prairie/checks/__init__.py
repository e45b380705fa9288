from dataclasses import dataclass


class CheckError(Exception):
    """Input that a check cannot read or parse. The check reports it as a failure."""


@dataclass(frozen=True)
class Result:
    check: str
    cell: str
    passed: bool
    detail: str
