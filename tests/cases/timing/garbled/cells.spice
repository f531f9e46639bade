* A resistor whose value is no number
.subckt array16 BL[0] VSS
Rw0 VSS VSS__a many
.ends array16
