* folded_cascode_offset: sink offset referred to the input
* ---------------------------------------------------------------------------
* folded_cascode_offset.sp    Sink current difference over the gm of a pair device
* ---------------------------------------------------------------------------
* The folding nodes and the X nodes are held at the levels that the amplifier
* gives them, each from a replica of the device that sets it in the closed
* loop, so the levels follow the corner. The held folding nodes take the sink
* current less the branch current, and the branch difference changes sign
* with the chopper state, so the mean of both states is the sink difference.

.param chop_state = 0

* ---------------------------------------------------------------------------
* Supply and bias lines, as the bias block and cm_loop set them
* ---------------------------------------------------------------------------
Vdd      vdd       0          {vdd}

Inbias   vdd       nbias      {2u*bias_scale}
XMNBIAS  nbias     nbias      0     0    sg13_hv_nmos w=5.33u l=16u
Incasc   vdd       vbn_casc   {2u*bias_scale}
XMNCASC  vbn_casc  vbn_casc   0     0    sg13_hv_nmos w=1u    l=9u
Isrc     vbp_src   0          {2u*bias_scale}
XMSRC    vbp_src   vbp_src    vdd   vdd  sg13_hv_pmos w=4u    l=8u
Ipcasc   vbp_casc  0          {2u*bias_scale}
XMPCASC  vbp_casc  vbp_casc   vdd   vdd  sg13_hv_pmos w=1u    l=5u
Icmc     cmc       0          {2u*bias_scale}
XMCMC    cmc       cmc        vdd   vdd  sg13_hv_pmos w=4u    l=4u

* ---------------------------------------------------------------------------
* Folding-node level
* ---------------------------------------------------------------------------
* A copy of the NMOS cascode at the 10 uA of its branch sets the level, and
* the mismatch of the copy moves both folding nodes alike.
Ifold    fold_ref  0          {10u*bias_scale}
XMFOLD   vdd       vbn_casc   fold_ref 0 sg13_hv_nmos w=40u l=2u
Efold_p  drive_p   0          fold_ref 0 1
Efold_n  drive_n   0          fold_ref 0 1
Vfold_p  drive_p   fold_p     0
Vfold_n  drive_n   fold_n     0

* ---------------------------------------------------------------------------
* X nodes, held by output-device replicas at their 35 uA
* ---------------------------------------------------------------------------
Ixp      xp_ref    0          {35u*bias_scale}
XMXP     xp_ref    xp_ref     vdd   vdd  sg13_hv_pmos w=112u l=2u ng=8
Ixn      vdd       xn_ref     {35u*bias_scale}
XMXN     xn_ref    xn_ref     0     0    sg13_hv_nmos w=56u  l=2u ng=4
Exp_p    xp_p      0          xp_ref 0 1
Exp_n    xp_n      0          xp_ref 0 1
Exn_p    xn_p      0          xn_ref 0 1
Exn_n    xn_n      0          xn_ref 0 1

* ---------------------------------------------------------------------------
* Choppers held in one state
* ---------------------------------------------------------------------------
Vp1      p1        0          {vdd*chop_state}
Vp1b     p1b       0          {vdd*(1 - chop_state)}
Vp2      p2        0          {vdd*(1 - chop_state)}
Vp2b     p2b       0          {vdd*chop_state}

XDUT vdd 0 fold_p fold_n xp_p xp_n xn_p xn_n nbias vbn_casc vbp_src vbp_casc cmc p1 p1b p2 p2b
+ folded_cascode

* ---------------------------------------------------------------------------
* Pair device of gm_core at its 10 uA
* ---------------------------------------------------------------------------
* The capacitor holds the tail at AC, so the drain current is gm times the
* gate drive.
Itail    vdd       tail       {10u*bias_scale}
Ctail    tail      0          1
Vgate    gate      0          dc {vdd/2} ac 1
Epair    pair_hold 0          fold_ref 0 1
Vdrain   pair_hold pair_drain 0
XMPAIR   pair_drain gate      tail  tail sg13_hv_pmos w=160u l=2u ng=8

.control
op
let difference_0 = i(vfold_p) - i(vfold_n)
let fold_level = v(fold_ref)
let xp_level = v(xp_ref)
let xn_level = v(xn_ref)
set difference_0 = "$&difference_0"
set fold_level = "$&fold_level"
set xp_level = "$&xp_level"
set xn_level = "$&xn_level"

* other chopper state, same mismatch sample
alterparam chop_state = 1
reset
op
let difference_1 = i(vfold_p) - i(vfold_n)
let sink_difference = ($difference_0 + difference_1)/2
let branch_difference = 1e9*(difference_1 - $difference_0)/2
set sink_difference = "$&sink_difference"
set branch_difference = "$&branch_difference"

ac lin 1 1 1
let gm = abs(real(i(vdrain)))
let offset = 1e3*$sink_difference/gm
let gm_us = 1e6*gm
echo "fold_level_v = $fold_level"
echo "xp_level_v = $xp_level"
echo "xn_level_v = $xn_level"
echo "gm_us = $&gm_us"
echo "branch_difference_na = $branch_difference"
echo "offset_mv = $&offset"
.endc

.end
