* ring_bare: a ptap ring on VSS around a clear opening; it is wiring and holds no device
.subckt ring_bare VSS
.ends
