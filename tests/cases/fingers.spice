* fingers.spice  extraction with split fingers, for test_reduce.py
.subckt pair VDD VSS A B Y
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.13u pre_layout=0
X2 Y B VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X4 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X5 Y VSS cap_cmim l=5u w=5u
C0 Y A 0.1f
.ends pair
