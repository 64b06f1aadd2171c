"""Shared fixtures: a test whose tool or kit is missing fails; it never skips."""
import os
import shutil

import pytest

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_KLAYOUT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout")


@pytest.fixture(scope="session")
def klayout_and_kit():
    if shutil.which("klayout") is None:
        pytest.fail("the klayout program is not on PATH")
    if not os.path.isdir(KIT_KLAYOUT):
        pytest.fail(f"no IHP SG13G2 KLayout set-up at {KIT_KLAYOUT}")


@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path
