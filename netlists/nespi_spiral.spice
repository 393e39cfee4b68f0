* nespi_spiral schematic: the spiral as one inductor device, shield to VSS
.subckt nespi_spiral P1 P2 VSS
xL1 P1 P2 VSS S1 S2 inductor
.ends nespi_spiral
