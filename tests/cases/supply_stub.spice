* Resistive stand-in for the supply bench's own tests. It replaces the cell, never ships.
.subckt gilbert VDD VSS LOP LON RFP RFN IFP IFN IBIAS
.param rload=1k
rvdd VDD VSS {rload}
rbias IBIAS VSS 10k
rp IFP VSS 1meg
rn IFN VSS 1meg
.ends gilbert
