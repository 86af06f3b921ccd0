"""The committed case tables are what tests/cases/make_cases.py writes."""

import importlib.util

import numpy as np
import pytest

from conftest import CASES

GENERATED = sorted(path.name for path in CASES.glob("*.txt"))


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    specification = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    module.main(folder)
    return folder


def test_every_case_is_generated(regenerated):
    assert GENERATED == sorted(path.name for path in regenerated.glob("*.txt"))


@pytest.mark.parametrize("name", GENERATED)
def test_case_matches_its_generator(regenerated, name):
    committed = (CASES / name).read_text().splitlines()
    fresh = (regenerated / name).read_text().splitlines()
    assert committed[0] == "# Written by tests/cases/make_cases.py, do not edit"
    assert len(committed) == len(fresh)

    # Compare numbers with a tolerance, since the last digit may differ between numpy builds
    for number, (old, new) in enumerate(zip(committed, fresh), start=1):
        if old == new:
            continue
        try:
            a = np.array([float(field) for field in old.split()])
            b = np.array([float(field) for field in new.split()])
        except ValueError:
            pytest.fail(f"{name} line {number} differs: '{old}' against '{new}'")
        assert a.shape == b.shape and np.allclose(a, b, rtol=1e-7, atol=0), f"{name} line {number}"
