* four fingers of one side of a pair, extracted both ways round, a dummy and two near misses
.subckt pair IN TAIL FOLD VDD VSS
X0 FOLD IN TAIL TAIL sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.5u pre_layout=0
X1 TAIL IN FOLD TAIL sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
X2 FOLD IN TAIL TAIL sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
X3 TAIL IN FOLD TAIL sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.5u pre_layout=0
X4 TAIL TAIL TAIL TAIL sg13_hv_pmos ad=6.8p pd=40.68u as=1.2n ps=0.01 w=20u l=0.5u pre_layout=0
X5 FOLD IN TAIL TAIL sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=20u l=1u pre_layout=0
X6 FOLD VDD TAIL TAIL sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=20u l=0.5u pre_layout=0
X7 TAIL VSS VSS rppd l=120u w=1u b=0
Cw0 IN TAIL 2.08e-13
Rfloat0 a 0 1e15
.ends pair
