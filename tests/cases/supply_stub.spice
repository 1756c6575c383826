* Resistive stand-in for the supply bench's own tests. It replaces the cell, never ships.
.subckt gilbert VDD VSS LOP LON RFP RFN IFP IFN IBIAS TSIGN TRIM3 TRIM2 TRIM1 TRIM0 FSIGN FTRIM3 FTRIM2 FTRIM1 FTRIM0
.param rload=1k
rvdd VDD VSS {rload}
rbias IBIAS VSS 10k
rp IFP VSS 1meg
rn IFN VSS 1meg
.ends gilbert
