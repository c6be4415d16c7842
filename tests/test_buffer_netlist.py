import re

import pytest

from jonlay import devices
from jonlay.blocks import buffer

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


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
