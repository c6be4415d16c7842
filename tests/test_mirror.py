import pytest

from jonlay import draw
from jonlay.primitives.mirror import mirror, order
from jonlay.sizing import spice


def test_order_puts_the_diode_in_the_middle_and_each_switch_outside_its_leg():
    assert order(2) == [("S", 0), ("M", 0), ("D", None), ("M", 1), ("S", 1)]
    assert order(3) == [("S", 0), ("M", 0), ("D", None), ("M", 1), ("S", 1), ("M", 2), ("S", 2)]
    assert order(1) == [("D", None), ("M", 0), ("S", 0)]


@pytest.mark.parametrize("legs", [0, 17, 2.5, True, "4"])
def test_refuses_a_leg_count_that_cannot_be_drawn(layout, legs):
    before = layout.cells()
    with pytest.raises(ValueError):
        mirror("nmos", 0.5, 2.0, legs, layout=layout)
    assert layout.cells() == before


@pytest.mark.parametrize("size", [{"w": 0.1}, {"l": 10.5}, {"switch_w": 0.12}, {"switch_l": 0.125}])
def test_refuses_a_size_that_cannot_be_drawn(layout, size):
    arguments = {"w": 0.5, "l": 2.0}
    arguments.update(size)
    with pytest.raises(ValueError):
        mirror("nmos", legs=2, layout=layout, **arguments)


def test_netlist_puts_a_switch_in_series_with_each_leg(layout):
    result = mirror("nmos", 0.5, 2.0, 4, layout=layout)
    lines = {line.split()[0]: line.split() for line in result.spice.splitlines() if line.startswith("X")}
    assert set(lines["XMD"][1:4:2]) == {"s", "g"} and lines["XMD"][2] == "g"
    for leg in range(4):
        mirror_device = lines[f"XMM{leg}"]
        switch = lines[f"XMS{leg}"]
        assert mirror_device[2] == "g" and set(mirror_device[1:4:2]) == {"s", f"x{leg}"}
        assert switch[2] == f"en{leg}" and set(switch[1:4:2]) == {f"x{leg}", "out"}
    assert result.ports == ["g", "out", "s", "b", "en0", "en1", "en2", "en3"]


def test_ports_labelled_in_the_top_cell(layout):
    result = mirror("pmos", 1.0, 4.0, 4, layout=layout)
    found = set()
    for metal in ("Metal1", "Metal2"):
        index = draw.layer_index(layout, metal, "text")
        found |= {shape.text_string for shape in result.cell.shapes(index).each() if shape.is_text()}
    assert found == set(result.ports)


def test_each_enabled_leg_copies_the_diode_current(layout, tmp_path):
    """ngspice on the subcircuit at tt: with 1 uA into the diode, one leg on copies it and two legs on double it.
    The legs sit at 0.6 V where the diode sits at its VGS, so each copy runs some percent high."""
    result = mirror("nmos", 1.0, 2.0, 2, layout=layout)
    (tmp_path / "mirror.spice").write_text(result.spice)
    text = spice.run(f"""* mirror array with two enable legs
.lib cornerMOSlv.lib mos_tt
.include mirror.spice
Xm g out 0 0 en0 en1 {result.cell.name}
Iin 0 g 1u
Vout out 0 0.6
Ven0 en0 0 1.2
Ven1 en1 0 {{on1}}
.param on1=1.2
.control
set num_threads=1
op
let both = -i(vout)
print both
alterparam on1=0
reset
op
let one = -i(vout)
print one
.endc
.end
""", tmp_path)
    found = spice.values(text)
    assert found["one"] == pytest.approx(1e-6, rel=0.15)
    assert found["both"] / found["one"] == pytest.approx(2.0, rel=0.01)


def test_cell_stays_usable_without_a_given_layout():
    result = mirror("nmos", 0.5, 2.0, 2)
    assert result.cell.name == "mirror_nmos_n2_w0p5_l2"
    assert not result.cell.bbox().empty()
