import pytest

from jonlay import draw, tech
from jonlay.checks import alike

# two nets side by side: a Metal1 stub, a Via1 and a Metal2 run of the given length each (um)
WIDTH = 0.3


def board(tmp_path, first_length, second_length, second_vias=1, second_metal="Metal2"):
    layout = tech.new_layout()
    cell = layout.create_cell("board")
    for index, (length, vias, metal) in enumerate(((first_length, 1, "Metal2"),
                                                  (second_length, second_vias, second_metal))):
        y = index * 5.0
        draw.box(cell, "Metal1", 0.0, y, 2.0, y + WIDTH)
        for via in range(vias):
            draw.via1(cell, 0.5 + via * 1.0, y + WIDTH / 2)
            if metal == "Metal3":
                draw.via2(cell, 0.5 + via * 1.0, y + WIDTH / 2)
        draw.box(cell, metal, 0.0, y, length, y + WIDTH)
    path = tmp_path / "board.gds"
    layout.write(str(path))
    return path


PROBES = {"a": ("Metal1", 0.1, 0.15), "b": ("Metal1", 0.1, 5.15)}


def test_areas_match_a_hand_calculation(tmp_path):
    result = alike.check(board(tmp_path, 10.0, 10.0), PROBES)
    assert result.passed, result.line
    first = result.wiring[0]
    # the via pads add nothing outside the Metal1 stub and the Metal2 run
    assert first.areas["Metal1"] == pytest.approx(2.0 * WIDTH)
    assert first.areas["Metal2"] == pytest.approx(10.0 * WIDTH)
    assert first.vias == {"Via1": 1}


@pytest.mark.parametrize("second, passed", [(10.9, True), (11.2, False), (9.1, True), (8.9, False)])
def test_just_inside_and_past_a_tenth(tmp_path, second, passed):
    result = alike.check(board(tmp_path, 10.0, second), PROBES)
    assert result.passed is passed, result.line


def test_both_orders_give_the_same_verdict(tmp_path):
    path = board(tmp_path, 10.0, 11.5)
    forward = alike.check(path, PROBES)
    backward = alike.check(path, dict(reversed(list(PROBES.items()))))
    assert not forward.passed and not backward.passed
    assert forward.reason.split(" (")[0] == backward.reason.split(" (")[0]


def test_a_via_more_fails(tmp_path):
    result = alike.check(board(tmp_path, 10.0, 10.0, second_vias=2), PROBES)
    assert not result.passed
    assert "via counts differ" in result.reason


def test_another_metal_fails(tmp_path):
    result = alike.check(board(tmp_path, 10.0, 10.0, second_metal="Metal3"), PROBES)
    assert not result.passed
    assert "runs on" in result.reason


@pytest.mark.parametrize("probes, why", [
    ({"a": ("Metal1", 0.1, 0.15)}, "1 nets probed"),
    ({"a": ("Metal1", 0.1, 0.15), "b": ("Metal1", 50.0, 50.0)}, "finds no Metal1"),
    ({"a": ("Metal1", 0.1, 0.15), "b": ("Metal1", 1.9, 0.15)}, "same net"),
    ({"a": ("Metal9", 0.1, 0.15), "b": ("Metal1", 0.1, 5.15)}, "not one of"),
    ({"a": ("Metal1", "x", 0.15), "b": ("Metal1", 0.1, 5.15)}, "not (metal, x, y)"),
])
def test_bad_probes_fail(tmp_path, probes, why):
    result = alike.check(board(tmp_path, 10.0, 10.0), probes)
    assert not result.passed
    assert why in result.reason


def test_missing_and_garbled_files_fail(tmp_path):
    assert not alike.check(tmp_path / "none.gds", PROBES).passed
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    assert not alike.check(garbled, PROBES).passed


def test_command_line_exit_status(tmp_path, capsys):
    path = str(board(tmp_path, 10.0, 12.0))
    assert alike.main([path, "--net", "a=Metal1,0.1,0.15", "--net", "b=Metal1,0.1,5.15"]) == 1
    assert "routed-alike check failed" in capsys.readouterr().out
    path = str(board(tmp_path, 10.0, 10.0))
    assert alike.main([path, "--net", "a=Metal1,0.1,0.15", "--net", "b=Metal1,0.1,5.15"]) == 0
