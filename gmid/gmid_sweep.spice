* ---------------------------------------------------------------------------
* gmid_sweep.spice    VGS sweeps of sg13_hv_nmos and sg13_hv_pmos
* ---------------------------------------------------------------------------
* Included by gmid/gmid_tables.py after the corner's .lib and .temp lines.

* ---------------------------------------------------------------------------
* NMOS, VDS = 1.0 V, bulk at source
* ---------------------------------------------------------------------------
Vgate_n       gate_n        0   dc 0.2

Vdrain_n_450n drain_n_450n  0   dc 1.0
Vdrain_n_1u   drain_n_1u    0   dc 1.0
Vdrain_n_2u   drain_n_2u    0   dc 1.0
Vdrain_n_4u   drain_n_4u    0   dc 1.0
Vdrain_n_8u   drain_n_8u    0   dc 1.0

Xnmos_450n    drain_n_450n  gate_n  0  0  sg13_hv_nmos  w=10u  l=0.45u
Xnmos_1u      drain_n_1u    gate_n  0  0  sg13_hv_nmos  w=10u  l=1u
Xnmos_2u      drain_n_2u    gate_n  0  0  sg13_hv_nmos  w=10u  l=2u
Xnmos_4u      drain_n_4u    gate_n  0  0  sg13_hv_nmos  w=10u  l=4u
Xnmos_8u      drain_n_8u    gate_n  0  0  sg13_hv_nmos  w=10u  l=8u

* ---------------------------------------------------------------------------
* PMOS, VDS = -1.0 V, bulk at source
* ---------------------------------------------------------------------------
* The PMOS sources sit at ground, so the swept value of Vgate_p is VSG.
Vgate_p       0  gate_p           dc 0.2

Vdrain_p_450n 0  drain_p_450n     dc 1.0
Vdrain_p_1u   0  drain_p_1u       dc 1.0
Vdrain_p_2u   0  drain_p_2u       dc 1.0
Vdrain_p_4u   0  drain_p_4u       dc 1.0
Vdrain_p_8u   0  drain_p_8u       dc 1.0

Xpmos_450n    drain_p_450n  gate_p  0  0  sg13_hv_pmos  w=10u  l=0.45u
Xpmos_1u      drain_p_1u    gate_p  0  0  sg13_hv_pmos  w=10u  l=1u
Xpmos_2u      drain_p_2u    gate_p  0  0  sg13_hv_pmos  w=10u  l=2u
Xpmos_4u      drain_p_4u    gate_p  0  0  sg13_hv_pmos  w=10u  l=4u
Xpmos_8u      drain_p_8u    gate_p  0  0  sg13_hv_pmos  w=10u  l=8u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* NMOS sweep
save i(vdrain_n_450n) i(vdrain_n_1u) i(vdrain_n_2u) i(vdrain_n_4u) i(vdrain_n_8u)
+ @n.xnmos_450n.nsg13_hv_nmos[gm] @n.xnmos_450n.nsg13_hv_nmos[gds]
+ @n.xnmos_1u.nsg13_hv_nmos[gm]   @n.xnmos_1u.nsg13_hv_nmos[gds]
+ @n.xnmos_2u.nsg13_hv_nmos[gm]   @n.xnmos_2u.nsg13_hv_nmos[gds]
+ @n.xnmos_4u.nsg13_hv_nmos[gm]   @n.xnmos_4u.nsg13_hv_nmos[gds]
+ @n.xnmos_8u.nsg13_hv_nmos[gm]   @n.xnmos_8u.nsg13_hv_nmos[gds]
dc vgate_n 0.2 2.5 0.01
wrdata gmid_nmos.dat
+ i(vdrain_n_450n) @n.xnmos_450n.nsg13_hv_nmos[gm] @n.xnmos_450n.nsg13_hv_nmos[gds]
+ i(vdrain_n_1u)   @n.xnmos_1u.nsg13_hv_nmos[gm]   @n.xnmos_1u.nsg13_hv_nmos[gds]
+ i(vdrain_n_2u)   @n.xnmos_2u.nsg13_hv_nmos[gm]   @n.xnmos_2u.nsg13_hv_nmos[gds]
+ i(vdrain_n_4u)   @n.xnmos_4u.nsg13_hv_nmos[gm]   @n.xnmos_4u.nsg13_hv_nmos[gds]
+ i(vdrain_n_8u)   @n.xnmos_8u.nsg13_hv_nmos[gm]   @n.xnmos_8u.nsg13_hv_nmos[gds]

* PMOS sweep
save i(vdrain_p_450n) i(vdrain_p_1u) i(vdrain_p_2u) i(vdrain_p_4u) i(vdrain_p_8u)
+ @n.xpmos_450n.nsg13_hv_pmos[gm] @n.xpmos_450n.nsg13_hv_pmos[gds]
+ @n.xpmos_1u.nsg13_hv_pmos[gm]   @n.xpmos_1u.nsg13_hv_pmos[gds]
+ @n.xpmos_2u.nsg13_hv_pmos[gm]   @n.xpmos_2u.nsg13_hv_pmos[gds]
+ @n.xpmos_4u.nsg13_hv_pmos[gm]   @n.xpmos_4u.nsg13_hv_pmos[gds]
+ @n.xpmos_8u.nsg13_hv_pmos[gm]   @n.xpmos_8u.nsg13_hv_pmos[gds]
dc vgate_p 0.2 2.5 0.01
wrdata gmid_pmos.dat
+ i(vdrain_p_450n) @n.xpmos_450n.nsg13_hv_pmos[gm] @n.xpmos_450n.nsg13_hv_pmos[gds]
+ i(vdrain_p_1u)   @n.xpmos_1u.nsg13_hv_pmos[gm]   @n.xpmos_1u.nsg13_hv_pmos[gds]
+ i(vdrain_p_2u)   @n.xpmos_2u.nsg13_hv_pmos[gm]   @n.xpmos_2u.nsg13_hv_pmos[gds]
+ i(vdrain_p_4u)   @n.xpmos_4u.nsg13_hv_pmos[gm]   @n.xpmos_4u.nsg13_hv_pmos[gds]
+ i(vdrain_p_8u)   @n.xpmos_8u.nsg13_hv_pmos[gm]   @n.xpmos_8u.nsg13_hv_pmos[gds]
quit
.endc
