import re

import pytest

from jonlay import devices
from jonlay.blocks import buffer

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}


def test_ports_in_their_fixed_order():
    text = buffer.buffer().spice
    header = re.search(r"^\.subckt buffer (.*)$", text, re.M).group(1).split()
    assert header == buffer.PORTS
    assert text.rstrip().endswith(".ends buffer")


def test_every_element_is_a_kit_device():
    body = buffer.buffer().spice.split(".subckt buffer", 1)[1]
    elements = [line for line in body.splitlines()[1:] if line.strip() and not line.startswith(("*", ".ends"))]
    assert elements
    for line in elements:
        fields = line.split()
        assert fields[0].startswith("X"), f"not a subcircuit call: {line}"
        assert len(MODELS & set(fields[1:])) == 1, f"not a kit device: {line}"


def test_reference_resistor_is_a_string_of_strips():
    sizes = buffer.read_sizes()
    strips = [line for line in buffer.buffer().spice.splitlines() if line.startswith("Xrr")]
    assert len(strips) == sizes["resistor"]["rr"]["units"]
    assert strips[0].split()[1] == "ra" and strips[-1].split()[2] == "vss"


def elements():
    return {fields[0]: fields for fields in map(str.split, buffer.buffer().spice.splitlines())
            if fields and fields[0].startswith("X")}


def test_bias_filter_is_a_string_of_rhigh_strips_over_vdd():
    units = buffer.read_sizes()["resistor"]["rf"]["units"]
    found = elements()
    strips = [found[f"Xrf{index}"] for index in range(units)]
    assert f"Xrf{units}" not in found
    assert [strip[3:5] for strip in strips] == [["vdd", "rhigh"]] * units
    assert strips[0][1] == "ibias" and strips[-1][2] == "pbias"
    assert [strip[2] for strip in strips[:-1]] == [strip[1] for strip in strips[1:]]


def test_filter_mim_runs_from_pbias_to_vdd():
    assert elements()["Xcf"][1:4] == ["pbias", "vdd", "cap_cmim"]


def test_sources_take_the_filtered_bias_and_the_diode_stays_on_ibias():
    found = elements()
    sources = ("Xmt", "Xml", "Xmcp", "Xmrp")
    assert {name: found[name][2] for name in sources} == dict.fromkeys(sources, "pbias")
    assert found["Xmpb"][1:3] == ["ibias", "ibias"]


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(buffer.SizesError, match="no sizes file"):
        buffer.buffer(tmp_path / "nothing.toml")


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(buffer.SIZES.read_text().replace("[device.mo]", "[device.mo"))
    with pytest.raises(buffer.SizesError, match="sizes.toml"):
        buffer.buffer(path)


def test_sizes_file_without_a_device_fails(tmp_path):
    text = buffer.SIZES.read_text()
    start = text.index("[device.m6c]")
    end = text.index("[", start + 1)
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(buffer.SizesError, match="m6c"):
        buffer.buffer(path)


def test_size_that_cannot_be_drawn_fails(tmp_path):
    text = buffer.SIZES.read_text()
    start = text.index("[device.mo]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + re.sub(r"l = [0-9.]+", "l = 0.1", text[start:], count=1))
    with pytest.raises(devices.DeviceError, match="under the kit's minimum"):
        buffer.buffer(path)


def test_resistor_of_a_kind_outside_the_kit_fails(tmp_path):
    text = buffer.SIZES.read_text()
    start = text.index("[resistor.rf]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + re.sub(r'kind = "\w+"', 'kind = "rnokit"', text[start:], count=1))
    with pytest.raises(buffer.SizesError, match="rnokit"):
        buffer.buffer(path)
