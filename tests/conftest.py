import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pytest  # noqa: E402

from azo_reflect import cli  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BENCH = Path(__file__).resolve().parent.parent / "bench"


@pytest.fixture(scope="module")
def tt_cal(tmp_path_factory):
    """azo-reflect cal on the gamma bench's readings at tt."""
    path = tmp_path_factory.mktemp("tt") / "cal.json"
    assert cli.main(["cal", "--loads", str(BENCH / "cal6.csv"), "--det", str(CASES / "tt_cal.csv"),
                     "--out", str(path)]) == 0
    return str(path)
