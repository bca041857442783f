# ============================================================================
# session.py  Several states of one cell in one deck
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from sortarc import kit
from sortarc.spice.decks import Bench, DeckError
from sortarc.spice.jobs.base import Job, register
from sortarc.spice.measure import MeasureError


@register
@dataclass
class SessionJob(Job):
    """Jobs of one cell that differ only in their related pin, side inputs and
    points, run one after another in one loaded deck. Each member's record is
    the one that its own deck gives, and the session's record holds them in
    member order.

    A member must offer `session_key()`, `shared_deck(pins)` and a `run` that
    takes a `Bench`.
    """

    kind: ClassVar[str] = "session"

    members: list[Job]

    def __post_init__(self):
        if not self.members:
            raise DeckError("a session needs at least one job")
        keys = {member.session_key() for member in self.members}
        if len(keys) != 1:
            raise DeckError(f"jobs {', '.join(member.label() for member in self.members)} "
                            f"cannot share one deck")
        if len({member.label() for member in self.members}) != len(self.members):
            raise DeckError(f"{self.label()}: a job appears twice")

    def pins(self) -> list[str]:
        first = self.members[0]
        return sorted({first.related_pin, *first.side})

    def label(self) -> str:
        first = self.members[0]
        return (f"{self.kind} {kit.short_name(first.cell)} {first.output} "
                f"{len(self.members)} {first.kind} jobs {first.corner.name}")

    def deck_text(self) -> str:
        pins = self.pins()
        for member in self.members:
            if sorted({member.related_pin, *member.side}) != pins:
                raise DeckError(f"{member.label()}: inputs are not {', '.join(pins)}")
        return self.members[0].shared_deck(pins)

    def program(self) -> dict:
        return {
            "kind":    self.kind,
            "inputs":  self.pins(),
            "members": [{"related_pin": member.related_pin, "side": dict(member.side),
                         **member.program()} for member in self.members],
        }

    def run(self, session) -> dict:
        bench = Bench(self.pins())
        records = []
        for number, member in enumerate(self.members, 1):
            try:
                records.append(member.run(session, bench=bench))
            except Exception as exc:
                # A measurement names its job already, an ngspice failure does not
                cause = " ".join(str(exc).split())
                if not cause.startswith(member.label()):
                    cause = f"{member.label()}: {type(exc).__name__}: {cause}"
                raise MeasureError(f"job {number} of {len(self.members)}, {cause}") from None
        first = self.members[0]
        return {"kind": self.kind, "cell": first.cell, "corner": first.corner.name,
                "records": records}

    def split(self, record: dict) -> list[dict]:
        """The member records of a session record, in member order."""
        records = record.get("records") if isinstance(record, dict) else None
        if not isinstance(records, list) or record.get("kind") != self.kind \
                or len(records) != len(self.members) \
                or not all(isinstance(entry, dict) for entry in records):
            raise DeckError(f"{self.label()}: record does not hold one record for each of "
                            f"{len(self.members)} jobs")
        for member, entry in zip(self.members, records):
            if entry.get("kind") != member.kind or entry.get("related_pin") != member.related_pin \
                    or entry.get("side") != member.side:
                raise DeckError(f"{self.label()}: record of {member.label()} is out of place")
        return records


# ----------------------------------------------------------------------------
# Grouping
# ----------------------------------------------------------------------------
def share(jobs: list[Job]) -> list[SessionJob]:
    """Sessions of the jobs, those with equal session keys together, in the order
    of their first job."""
    groups: dict[tuple, list[Job]] = {}
    for job in jobs:
        groups.setdefault(job.session_key(), []).append(job)
    return [SessionJob(members) for members in groups.values()]


def spread(jobs: list[Job], sessions: list[SessionJob], records: list[dict]) -> list[dict]:
    """Each job's record, in job order, from the records of its sessions."""
    found = {}
    for session, record in zip(sessions, records, strict=True):
        for member, entry in zip(session.members, session.split(record)):
            found[id(member)] = entry
    missing = [job.label() for job in jobs if id(job) not in found]
    if missing:
        raise DeckError(f"no session ran {', '.join(missing)}")
    return [found[id(job)] for job in jobs]
