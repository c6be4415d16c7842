"""A laid-out block cell with the schematic that LVS compares."""

from dataclasses import dataclass


@dataclass
class Block:
    cell: object
    spice: str
    ports: list
    area: float = 0.0
    # tracks that each channel took, by channel
    tracks: dict = None
    layout: object = None
    # points on nets that tests follow, as (metal, x, y) in um
    probes: dict = None
