import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def layout():
    from jonlay import tech

    return tech.new_layout()
