* output_stage_quiescent: quiescent current of the outp output branch
* ---------------------------------------------------------------------------
* output_stage_quiescent.sp    Outp branch current at balance, no load
* ---------------------------------------------------------------------------
* After the balanced operating point the outp half is held off from the
* bench side, its X nodes tied to the rails through 1 ohm from supplies of
* their own. The step of the VDD current between the two operating points
* is the outp branch current, since the extracted netlist has no device
* names to probe.

.param hold = 0

* ---------------------------------------------------------------------------
* Supply and bias diodes, as in the bias block
* ---------------------------------------------------------------------------
Vdd     vdd       0          {vdd}
Vmid    mid       0          {vdd/2}
Vhigh   high      0          {vdd}

Inbias  vdd       nbias      {2u*bias_scale}
XMNB    nbias     nbias      0     0    sg13_hv_nmos w=5.33u l=16u
Itail   vbp_tail  0          {2u*bias_scale}
XMPT    vbp_tail  vbp_tail   vdd   vdd  sg13_hv_pmos w=4u l=4u

* ---------------------------------------------------------------------------
* Folded-cascode branches into the X nodes
* ---------------------------------------------------------------------------
Isrcp   high      xp_p       {10u*bias_scale}
Isnkp   xn_p      0          {10u*bias_scale}
Isrcn   high      xp_n       {10u*bias_scale}
Isnkn   xn_n      0          {10u*bias_scale}

* Ideal loops in place of the first stage's gain: each pushes current into
* its xp node until its output sits at VDD/2.
Gloopp  0         xp_p       outp  mid  {1m*(1 - hold)}
Gloopn  0         xp_n       outn  mid  1m

* ---------------------------------------------------------------------------
* Outp half held off in the second operating point
* ---------------------------------------------------------------------------
Rholdp  xp_p      high       {hold > 0.5 ? 1 : 1e15}
Rholdn  xn_p      0          {hold > 0.5 ? 1 : 1e15}

XDUT vdd 0 xp_p xn_p xp_n xn_n outp outn nbias vbp_tail vdd 0 output_stage

.control
op
let supply_on = -i(vdd)
set supply_on = "$&supply_on"

* outp half off, same mismatch sample
alterparam hold = 1
reset
op
let supply_off = -i(vdd)

let quiescent = 1e6*($supply_on - supply_off)
echo "quiescent_ua = $&quiescent"
.endc

.end
