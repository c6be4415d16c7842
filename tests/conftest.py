import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def layout():
    from jonlay import tech

    return tech.new_layout()


def pcells(cell):
    """Count of each PCell under cell, by the PCell's name."""
    from collections import Counter

    found = Counter()
    iterator = cell.begin_instances_rec()
    while not iterator.at_end():
        child = iterator.inst_cell()
        if child.is_pcell_variant():
            found[child.pcell_declaration().name()] += 1
        iterator.next()
    return found
