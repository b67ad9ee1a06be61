"""Shared test fixtures."""

import dataclasses
from pathlib import Path

import pytest

from efras.kit import Rules, load_kit


@pytest.fixture(scope="session")
def kit():
    return load_kit()


@pytest.fixture(scope="session")
def cases():
    return Path(__file__).parent / "cases"


@pytest.fixture
def edit(kit):
    """Factory for a copy of the kit with some rule values replaced."""

    def edited(**values):
        # Refuse unknown keys, because a misspelt rule would otherwise be added and never read
        unknown = sorted(set(values) - set(kit.rules.values))
        assert not unknown, f"no such rules in the kit: {unknown}"
        return dataclasses.replace(kit, rules=Rules({**kit.rules.values, **values}, "edited rules"))

    return edited
