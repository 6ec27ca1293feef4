"""The primitive records, registered by the name a placement description uses."""

from viefold.primitives.capacitors import MimCapArray, MosCapArray, RoutedMimCap
from viefold.primitives.clamp import SupplyClamp
from viefold.primitives.common import ORIENTATIONS, BuildError
from viefold.primitives.diodes import DiodeArray, GuardRing
from viefold.primitives.mos import Inverter, MosFingers, TransmissionGatePair
from viefold.primitives.resistors import Resistor

PRIMITIVES = {primitive.__name__: primitive for primitive in (MosFingers, Inverter, TransmissionGatePair, Resistor, MosCapArray, MimCapArray, RoutedMimCap, DiodeArray, GuardRing, SupplyClamp)}
