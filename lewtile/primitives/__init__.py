"""Layout primitives"""

from dataclasses import dataclass, field


@dataclass
class Pin:
    name: str
    metal: str
    box: object


@dataclass
class Drawn:
    """A drawn primitive: its cell, the box its floorplan arithmetic predicts, its pins and parameters."""

    cell: object
    area: object
    pins: dict = field(default_factory=dict)
    parameters: dict = field(default_factory=dict)
    primitive: str = ""

    @property
    def area_um2(self):
        return self.area.width * self.area.height
