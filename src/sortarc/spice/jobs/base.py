# ============================================================================
# base.py  Simulation job interface and registry by kind
# ============================================================================
from __future__ import annotations

from abc import ABC, abstractmethod
from typing import ClassVar

from sortarc.spice.decks import DeckError


class Job(ABC):
    """One deck: its text, the program run on it, and the record it returns.

    `kind` names the record that `run` returns. The pool pickles a job into
    its deck process, so every field must pickle.
    """

    kind: ClassVar[str]

    @abstractmethod
    def label(self) -> str:
        ...

    @abstractmethod
    def deck_text(self) -> str:
        ...

    @abstractmethod
    def program(self) -> dict:
        ...

    @abstractmethod
    def run(self, session) -> dict:
        ...

    def point_deck(self, point: dict) -> str:
        raise DeckError(f"{self.label()}: a {self.kind} record has no points to rerun")


REGISTRY: dict[str, type[Job]] = {}


def register(job_class: type[Job]) -> type[Job]:
    kind = getattr(job_class, "kind", None)
    if not isinstance(kind, str) or not kind:
        raise DeckError(f"job class {job_class.__name__} names no kind")
    if kind in REGISTRY and REGISTRY[kind] is not job_class:
        raise DeckError(f"job kind {kind} is taken by {REGISTRY[kind].__name__}")
    REGISTRY[kind] = job_class
    return job_class


def job_class(kind: str) -> type[Job]:
    if kind not in REGISTRY:
        raise DeckError(f"no job of kind {kind!r}; known kinds: {', '.join(sorted(REGISTRY))}")
    return REGISTRY[kind]
