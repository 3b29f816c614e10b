# gm/ID tables of the hv devices

## 1. Contents

The tables in this folder are generated. `make gmid` runs `gmid/gmid_tables.py`, which simulates `gmid/gmid_sweep.spice` with ngspice at three corners and rewrites every CSV file and `summary.txt`. The tables must not be edited by hand.

The sweep covers sg13_hv_nmos and sg13_hv_pmos with W = 10 µm and L = 0.45, 1, 2, 4 and 8 µm. VGS runs from 0.2 V to 2.5 V in 10 mV steps at |VDS| = 1.0 V, with the bulk tied to the source. The corners are listed below.

| Corner | MOS library | Temperature |
|---|---|---|
| tt | mos_tt | 27 °C |
| ss | mos_ss | −20 °C |
| ff | mos_ff | 85 °C |

## 2. Table format

There is one file for each device and corner, named `sg13_hv_DEVICE_CORNER.csv`. For the PMOS, vgs is VSG and the current is the magnitude of the drain current. The columns are given in the following table.

| Column | Unit | Meaning |
|---|---|---|
| l_um | µm | Drawn channel length |
| vgs | V | Gate-source voltage magnitude |
| id_per_w | A/µm | Drain current divided by W |
| gm_id | 1/V | gm / ID |
| gm_gds | | Intrinsic gain gm / gds |

gm and gds are the operating-point values of the PSP instance inside the kit subcircuit (for example `@n.xnmos_1u.nsg13_hv_nmos[gm]`), saved at every point of the DC sweep. The script checks the saved gm against the numerical derivative of the swept current and stops with an error if they differ by more than 3 %.

## 3. Summary

`summary.txt` gives, for each device, corner and L, the VGS and id_per_w at which gm/ID falls through 8, 10, 12 and 15 1/V above its weak-inversion peak. The same summary is printed by `make gmid`.
