"""The primitive records, registered by the name a placement description uses."""

from viefold.primitives.common import ORIENTATIONS, BuildError
from viefold.primitives.mos import Inverter, MosFingers

PRIMITIVES = {primitive.__name__: primitive for primitive in (MosFingers, Inverter)}
