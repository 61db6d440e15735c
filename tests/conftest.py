import sys
from pathlib import Path

import pytest

# import adsel from this checkout
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from adsel.kit import KitError, kit_root  # noqa: E402


# KIT
# A test that reads the kit fails without it: a missing kit is never a skip.
@pytest.fixture
def kit():
    try:
        return kit_root()
    except KitError as error:
        message = str(error)
    pytest.fail(message, pytrace=False)
