* bbamp as cells/bbamp.spice, with XM6 widened from 60u to 64u so that the first stage balances within 0.5 mV at tt
.subckt bbamp VDD VSS INP INN OUT IBIAS
XM1 mirror INN tail VSS sg13_lv_nmos w=16u l=8u ng=2
XM2 stage1 INP tail VSS sg13_lv_nmos w=16u l=8u ng=2
XM3 mirror mirror VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XM4 stage1 mirror VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XM5 tail IBIAS VSS VSS sg13_lv_nmos w=16u l=8u ng=4
XM6 OUT stage1 VDD VDD sg13_lv_pmos w=64u l=1u ng=12
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=48u l=8u ng=12
XM8 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=8u ng=1
XR1 stage1 comp VSS rppd w=0.5u l=30u
XC1 comp OUT cap_cmim w=26u l=26u
.ends bbamp
