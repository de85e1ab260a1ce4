"""Layout primitives"""

from dataclasses import dataclass, field


@dataclass
class Pin:
    name: str
    metal: str
    box: object


@dataclass
class Drawn:
    """A drawn primitive: its cell, the box its floorplan arithmetic predicts, its pins and parameters.

    ties are Metal1 boxes on the left or right edge of the area that an enclosing
    guard ring joins to itself, such as the ties of dummies that must not float.
    """

    cell: object
    area: object
    pins: dict = field(default_factory=dict)
    parameters: dict = field(default_factory=dict)
    primitive: str = ""
    ties: list = field(default_factory=list)

    @property
    def area_um2(self):
        return self.area.width * self.area.height
