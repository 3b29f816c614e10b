* cm_loop_error: output common mode against VDD/2, block alone
* ---------------------------------------------------------------------------
* cm_loop_error.sp    Output common-mode error of the common-mode loop
* ---------------------------------------------------------------------------
* cmc drives a copy of the two controlled sources of the folded cascode,
* whose joined drains an ideal sink loads with their balance current. A
* high-gain source about VDD/2 closes the loop from the drains to cm, so cm
* settles where the sources carry their balance current.

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
Vdd     vdd      0       {vdd}
Vmid    mid      0       {vdd/2}
Ibias   vdd      nbias   {2u*bias_scale}
XMBIAS  nbias    nbias   0      0    sg13_hv_nmos w=5.33u l=16u

* ---------------------------------------------------------------------------
* Controlled sources of the folded cascode and their sink
* ---------------------------------------------------------------------------
* The sink scales with bias_scale, as every current of the amplifier does
* through IBIAS, so the balance point stays that of the amplifier.
XMV1    drain    cmc     vdd    vdd  sg13_hv_pmos w=6u l=4u
XMV2    drain    cmc     vdd    vdd  sg13_hv_pmos w=6u l=4u
Isink   drain    0       {6u*bias_scale}

* ---------------------------------------------------------------------------
* Loop closure
* ---------------------------------------------------------------------------
* Vhold keeps the drains at VDD/2 and carries what the sources give beyond
* the sink. The output stage inverts, so cm falls by 100 mV a nA of it, a
* loop gain near 3000, and stops 0.5 V from VDD/2. Without that bound some
* samples settled with cm at 100 kV, and a voltage gain from a free drain
* node fell back to a transient operating point.
Vhold   drain    mid     0
Bloop   cm       0       v = {vdd/2} - 0.5*tanh(2e8*i(Vhold))

.nodeset v(cm)={vdd/2}

XDUT vdd 0 cm cmc nbias vdd 0 cm_loop

.control
op
let error = 1000*(v(cm) - v(mid))
echo "error_mv = $&error"
.endc

.end
