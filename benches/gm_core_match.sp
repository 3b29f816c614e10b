* gm_core_match: Gm ratio of pairs A and B at balance
* ---------------------------------------------------------------------------
* gm_core_match.sp    Gm_A/Gm_B - 1 of the pairs at balance
* ---------------------------------------------------------------------------
* Both drains are held where the folded cascode holds them, and each Gm is
* the differential drain current of an ac drive on one input port. Pair B
* has its drains crossed, so its sign is taken out.

* ---------------------------------------------------------------------------
* Supply and tail bias
* ---------------------------------------------------------------------------
Vdd     vdd       0          {vdd}
Itail   vbp_tail  0          {2u*bias_scale}
XMTAIL  vbp_tail  vbp_tail   vdd   vdd  sg13_hv_pmos w=4u l=4u
Icasc   vbp_casc  0          {2u*bias_scale}
XMCASC  vbp_casc  vbp_casc   vdd   vdd  sg13_hv_pmos w=1u l=5u

* ---------------------------------------------------------------------------
* Input and feedback ports at mid-supply
* ---------------------------------------------------------------------------
Vinp    inp       0          dc {vdd/2} ac 0.5
Vinn    inn       0          dc {vdd/2} ac 0.5 180
Vfbp    fbp       0          dc {vdd/2} ac 0
Vfbn    fbn       0          dc {vdd/2} ac 0

* ---------------------------------------------------------------------------
* Drains, held at the folding nodes
* ---------------------------------------------------------------------------
Vfoldp  fold_p    0          0.4
Vfoldn  fold_n    0          0.4

* ---------------------------------------------------------------------------
* Chopper phase 1, DEM state 0, from the rails
* ---------------------------------------------------------------------------
Vp1     p1        0          {vdd}
Vp1b    p1b       0          0
Vp2     p2        0          0
Vp2b    p2b       0          {vdd}
Vm0     m0        0          {vdd}
Vm0b    m0b       0          0
Vm1     m1        0          0
Vm1b    m1b       0          {vdd}

XDUT vdd 0 inp inn fbp fbn fold_p fold_n vbp_tail vbp_casc p1 p1b p2 p2b m0 m0b m1 m1b gm_core

.control
ac lin 1 1 1
let gm_a = -1e6*real(i(vfoldp) - i(vfoldn))
set gm_a = "$&gm_a"

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vfbp[acmag] = 0.5
alter @vfbn[acmag] = 0.5
alter @vfbn[acphase] = 180
ac lin 1 1 1
let gm_b = 1e6*real(i(vfoldp) - i(vfoldn))

let delta = 100*($gm_a/gm_b - 1)
echo "gm_a_us = $gm_a"
echo "gm_b_us = $&gm_b"
echo "delta_pct = $&delta"
.endc

.end
