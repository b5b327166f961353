.subckt nand2 Y A B VDD VSS
.ends nand2
.subckt aoi21 Y A1 A2 B1 VDD VSS
.ends aoi21
