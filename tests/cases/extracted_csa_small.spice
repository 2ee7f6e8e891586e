* csa, extracted by Magic, cut down to the devices that the ENC groups use
.subckt csa IN VREF X FB OUT IBCSA VRF START_N VDD VSS
X0 VDD vbp tail VDD sg13_hv_pmos w=6u l=1u
X1 tail VREF fold2 tail sg13_hv_pmos w=20u l=0.5u
X2 fold1 IN tail tail sg13_hv_pmos w=20u l=0.5u
X3 X vcp load1 VDD sg13_hv_pmos w=10u l=0.5u
X4 IN VRF OUT OUT sg13_hv_pmos w=0.5u l=100u
X5 IN START_N OUT OUT sg13_hv_pmos w=0.5u l=10u
X6 fold1 vbn sink1 VSS sg13_hv_nmos w=6.25u l=1u
.ends csa
