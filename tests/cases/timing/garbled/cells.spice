* A resistor whose value is no plain number
.subckt array16 BL[0] VSS
Rw0 VSS VSS__a 12k
.ends array16
