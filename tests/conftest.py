import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def layers():
    from ogee import kit
    return kit.layers()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    from ogee.build import build
    return build("dff_tgms_x1", tmp_path_factory.mktemp("root"))
