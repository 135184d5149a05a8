* Fingers as Magic writes them, for tests/merge_devices.test
.subckt pair vdd vss inp out tail
X0 tail inp out vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.3u pre_layout=0
X1 out inp tail vdd sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.3u pre_layout=0
X2 tail inp out vdd sg13_lv_pmos ad=1.52p pd=8.38u
+ as=1.52p ps=8.38u w=8u l=0.3u pre_layout=0
X3 tail inp out vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=1u pre_layout=0
X5 out vss cap_cmim l=31.6u w=31.6u
C0 out vss 1.5f
.ends pair
