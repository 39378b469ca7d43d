* extracted_fingers.spice  three fingers, a dummy and a lone device
.subckt cell vdd vss a y z
X0 y a vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u
X1 vss a y vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u
X2 y a vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u
X3 vss vss vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u
X4 z a vdd vdd sg13_hv_pmos ad=2p pd=12u as=2p ps=12u w=4u l=2u
X5 y z vss rppd l=58u w=1u b=0
C0 y vss 1.5e-15
.ends cell
