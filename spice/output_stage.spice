* ---------------------------------------------------------------------------
* output_stage.spice    Class-AB outputs with Miller compensation
* ---------------------------------------------------------------------------
* A floating pair in each folded-cascode output branch holds the gates of the
* output devices apart. The quiescent current follows from the translinear
* loop VSG(out) = VSG(replica) + VSG(floating replica) - VSG(floating).

.subckt output_stage vdd vss xp_p xn_p xp_n xn_n outp outn nbias vbp_tail on onb

* ---------------------------------------------------------------------------
* Class-AB references
* ---------------------------------------------------------------------------
XMRP1  rp1     rp1     vdd   vdd   sg13_hv_pmos w=16u    l=2u     ; 1/7 of the PMOS output at 5 uA
XMRP2  vbp_ab  vbp_ab  rp1   vdd   sg13_hv_pmos w=16u    l=2u     ; replica of the floating PMOS
XMRPS  vbp_ab  nbias   vss   vss   sg13_hv_nmos w=13.33u l=16u    ; 5 uA, 2.5x the bias diode

XMRNS  vbn_ab  vbp_tail vdd  vdd   sg13_hv_pmos w=10u    l=4u     ; 5 uA, 2.5x the tail bias diode
XMRN2  vbn_ab  vbn_ab  rn1   vss   sg13_hv_nmos w=8u     l=2u     ; replica of the floating NMOS
XMRN1  rn1     rn1     vss   vss   sg13_hv_nmos w=8u     l=2u     ; 1/7 of the NMOS output at 5 uA

* ---------------------------------------------------------------------------
* Positive output
* ---------------------------------------------------------------------------
XMFP1  xn_p  vbp_ab  xp_p  vdd  sg13_hv_pmos w=16u l=2u          ; floating PMOS, 5 uA of the branch
XMFN1  xp_p  vbn_ab  xn_p  vss  sg13_hv_nmos w=8u  l=2u          ; floating NMOS, 5 uA of the branch
XMOP1  outp  xp_p    vdd   vdd  sg13_hv_pmos w=112u l=2u  ng=8   ; 35 uA quiescent, sources the divider current
XMON1  outp  xn_p    vss   vss  sg13_hv_nmos w=56u l=2u   ng=4   ; 35 uA quiescent
XRZP1  xp_p  zp_p    vss   rppd w=2u l=20u                        ; 2.6 kOhm nulling resistor, near 1/gm out
XCCP1  zp_p  outp    cap_cmim w=18.3u l=18.3u                     ; 0.5 pF Miller to the PMOS gate
XRZN1  xn_p  zn_p    vss   rppd w=2u l=20u
XCCN1  zn_p  outp    cap_cmim w=18.3u l=18.3u                     ; 0.5 pF Miller to the NMOS gate

* ---------------------------------------------------------------------------
* Negative output
* ---------------------------------------------------------------------------
XMFP2  xn_n  vbp_ab  xp_n  vdd  sg13_hv_pmos w=16u l=2u
XMFN2  xp_n  vbn_ab  xn_n  vss  sg13_hv_nmos w=8u  l=2u
XMOP2  outn  xp_n    vdd   vdd  sg13_hv_pmos w=112u l=2u  ng=8
XMON2  outn  xn_n    vss   vss  sg13_hv_nmos w=56u l=2u   ng=4
XRZP2  xp_n  zp_n    vss   rppd w=2u l=20u
XCCP2  zp_n  outn    cap_cmim w=18.3u l=18.3u
XRZN2  xn_n  zn_n    vss   rppd w=2u l=20u
XCCN2  zn_n  outn    cap_cmim w=18.3u l=18.3u

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------
XMKP1  xp_p  on   vdd  vdd  sg13_hv_pmos w=1u l=0.45u
XMKP2  xp_n  on   vdd  vdd  sg13_hv_pmos w=1u l=0.45u
XMKN1  xn_p  onb  vss  vss  sg13_hv_nmos w=1u l=0.45u
XMKN2  xn_n  onb  vss  vss  sg13_hv_nmos w=1u l=0.45u

* The class-AB references are diode-fed, so without these clamps they float
* where leakage leaves them and the floating pairs conduct between the clamped
* output gates. Minimum devices, because each only has to win over leakage.
XMKRP  vbp_ab  on   vdd  vdd  sg13_hv_pmos w=1u l=0.45u
XMKRN  vbn_ab  onb  vss  vss  sg13_hv_nmos w=1u l=0.45u
.ends output_stage
