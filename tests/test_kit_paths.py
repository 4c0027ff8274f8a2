"""Kit paths in the sources"""

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SOURCES = ("*.sp", "*.spice", "*.py", "*.toml", "*.sh", "Makefile")


def sources():
    for pattern in SOURCES:
        for path in ROOT.rglob(pattern):
            if "build" not in path.relative_to(ROOT).parts and ".git" not in path.parts:
                yield path


def test_kit_named_through_pdk_root():
    folder = os.environ.get("PDK_ROOT", "").rstrip("/")
    if not folder:
        pytest.fail("PDK_ROOT is not set, so the kit's folder is unknown")
    print(f"looking for {folder} in the sources")
    named = [str(path.relative_to(ROOT)) for path in sources() if folder + "/" in path.read_text(errors="replace")]
    assert named == [], f"these files name the kit's folder instead of $PDK_ROOT: {named}"
    assert any(True for _ in sources())
