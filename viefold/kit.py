"""Kits: layers, rule values and device limits, looked up by the name a description gives."""

import importlib
import math
from dataclasses import dataclass, field


class KitError(ValueError):
    pass


# kit name to the module that defines its KIT
KITS = {
    "ihp-sg13g2": "viefold.kits.ihp_sg13g2",
}


@dataclass(frozen=True, eq=False)
class Kit:
    name: str
    layers: dict
    rules: dict
    mos: dict
    grid: float
    dbu: float
    metals: tuple = ()
    passives: dict = field(default_factory=dict)
    ring_pitch_max: float = None
    spacings: dict = field(default_factory=dict)

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer {name!r}")
        return self.layers[name]

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"kit {self.name} has no rule {name!r}")
        return self.rules[name]

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def snap_up(self, value):
        return round(math.ceil(value / self.grid - 1e-6) * self.grid, 6)

    def on_grid(self, value):
        # infinite, NaN and huge values have no grid point
        try:
            return abs(self.snap(value) - value) < 1e-9
        except (OverflowError, ValueError):
            return False


def load(name):
    if not isinstance(name, str) or name not in KITS:
        raise KitError(f"kit {name!r} is not supported; Viefold draws for {', '.join(sorted(KITS))}")
    return importlib.import_module(KITS[name]).KIT
