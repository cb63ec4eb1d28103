import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def listed(row):
    """Whether signoff/pending holds a row with this key."""
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    return any(line.split()[:1] == [row] for line in pending)


@pytest.fixture(scope="session")
def layers():
    from ogee import kit
    return kit.layers()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    from ogee.build import build
    return build("dff_tgms_x1", tmp_path_factory.mktemp("root"))


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the given text and nothing else."""
    def install(text):
        folder = tmp_path / "bin"
        folder.mkdir()
        (folder / "printed").write_text(text)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat {folder / 'printed'}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return install
