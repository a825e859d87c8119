* bbamp in the style of an extracted netlist: each finger a separate X instance, wire resistors and capacitors
.subckt bbamp VDD VSS INP INN OUT IBIAS
X0 mirror__label9xt0 INN__label2xt0 tail VSS sg13_lv_nmos w=8u l=8u pre_layout=0
X1 mirror__label9xt1 INN__label2xt0 tail VSS sg13_lv_nmos w=8u l=8u pre_layout=0
X2 stage1__label10xt0 INP tail VSS sg13_lv_nmos w=8u l=8u pre_layout=0
X3 stage1__label10xt1 INP tail VSS sg13_lv_nmos w=8u l=8u pre_layout=0
X4 mirror mirror VDD__label0xt0 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X5 mirror mirror VDD__label0xt1 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X6 stage1 mirror VDD__label0xt0 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X7 stage1 mirror VDD__label0xt1 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X8 tail IBIAS VSS__label1xt0 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X9 tail IBIAS VSS__label1xt0 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X10 tail IBIAS VSS__label1xt1 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X11 tail IBIAS VSS__label1xt1 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X12 OUT__label8xt0 stage1 VDD__label0xt2 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X13 OUT__label8xt0 stage1 VDD__label0xt2 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X14 OUT__label8xt0 stage1 VDD__label0xt2 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X15 OUT__label8xt0 stage1 VDD__label0xt2 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X16 OUT__label8xt0 stage1 VDD__label0xt2 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X17 OUT__label8xt0 stage1 VDD__label0xt2 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X18 OUT__label8xt1 stage1 VDD__label0xt3 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X19 OUT__label8xt1 stage1 VDD__label0xt3 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X20 OUT__label8xt1 stage1 VDD__label0xt3 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X21 OUT__label8xt1 stage1 VDD__label0xt3 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X22 OUT__label8xt1 stage1 VDD__label0xt3 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X23 OUT__label8xt1 stage1 VDD__label0xt3 VDD sg13_lv_pmos w=5u l=1u pre_layout=0
X24 OUT__label8xt0 IBIAS VSS__label1xt2 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X25 OUT__label8xt0 IBIAS VSS__label1xt2 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X26 OUT__label8xt0 IBIAS VSS__label1xt2 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X27 OUT__label8xt0 IBIAS VSS__label1xt2 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X28 OUT__label8xt0 IBIAS VSS__label1xt2 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X29 OUT__label8xt0 IBIAS VSS__label1xt2 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X30 OUT__label8xt1 IBIAS VSS__label1xt3 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X31 OUT__label8xt1 IBIAS VSS__label1xt3 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X32 OUT__label8xt1 IBIAS VSS__label1xt3 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X33 OUT__label8xt1 IBIAS VSS__label1xt3 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X34 OUT__label8xt1 IBIAS VSS__label1xt3 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X35 OUT__label8xt1 IBIAS VSS__label1xt3 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X36 IBIAS IBIAS VSS__label1xt0 VSS sg13_lv_nmos w=4u l=8u pre_layout=0
X37 stage1 net_30_68 VSS rppd l=15u w=0.5u b=0 postsim=1
X38 comp net_30_68 VSS rppd l=15u w=0.5u b=0 postsim=1
X39 comp OUT cap_cmim l=26u w=26u
R0 INN INN__label2xt0 2.1
R1 mirror mirror__label9xt0 3.4
R2 mirror mirror__label9xt1 3.6
R3 stage1 stage1__label10xt0 2.8
R4 stage1 stage1__label10xt1 2.9
R5 VDD VDD__label0xt0 0.9
R6 VDD VDD__label0xt1 1.1
R7 VDD VDD__label0xt2 0.7
R8 VDD VDD__label0xt3 0.8
R9 VSS VSS__label1xt0 0.8
R10 VSS VSS__label1xt1 1.2
R11 VSS VSS__label1xt2 0.6
R12 VSS VSS__label1xt3 0.7
R13 OUT OUT__label8xt0 1.5
R14 OUT OUT__label8xt1 1.7
C0 stage1 VSS 6.2f
C1 mirror VSS 4.8f
C2 OUT VSS 9.5f
C3 tail VSS 3.1f
.ends bbamp
