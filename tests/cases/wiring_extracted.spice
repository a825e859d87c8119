* wiring capacitors in the node names of an extraction, written by hand
.subckt bbamp VDD VSS INP INN OUT IBIAS
C1 stage1__label10xt0 VSS 2e-15
C2 stage1__label10xt1 VSS 3e-15
C3 stage1__label10xt0 OUT__label8xt0 0.5e-15
C4 mirror__label9xt0 VDD__label0xt0 1.5e-15
C5 mirror__label9xt0 mirror__label9xt1 4e-15
C6 OUT__label8xt0 VSS 1e-14
R1 stage1__label10xt0 stage1__label10xt1 12.5
.ends bbamp
