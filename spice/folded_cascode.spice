* ---------------------------------------------------------------------------
* folded_cascode.spice    NMOS folded cascode with output choppers
* ---------------------------------------------------------------------------
* The choppers sit at the cascode sources, on both the sink and the source
* side, so the offset of the sinks and sources is moved to the chopping
* frequency together with that of the pairs.

.subckt folded_cascode vdd vss fold_p fold_n xp_p xp_n xn_p xn_n nbias vbn_casc
+ vbp_src vbp_casc cmc p1 p1b p2 p2b

* ---------------------------------------------------------------------------
* Sinks
* ---------------------------------------------------------------------------
* Each sink is drawn as four 25.2 um fingers. Against the 5.33 um bias diode
* the wider fingers carry 4 % more current for their W/L, so W is 100.8 um
* and not the 105 um of 15 times the diode's W/L. A sink error lands on the
* common-mode loop, which moves the output common mode by 140 mV to 180 mV
* for each microampere a side.
XMS1  fold_p nbias vss vss sg13_hv_nmos w=100.8u l=21u ng=4  ; 30 uA at gm/ID 5, 2117 um2 for 0.67 mV (3 sigma) at the input
XMS2  fold_n nbias vss vss sg13_hv_nmos w=100.8u l=21u ng=4

* ---------------------------------------------------------------------------
* Sink-side chopper
* ---------------------------------------------------------------------------
* Both output choppers run on the inverted opposite phase, so they make
* before they break. The cascode current never stops in the non-overlap gap,
* which would let the sinks pull the folding nodes into triode at every edge.
XSN1  fold_p  ns_p  p2b p2 vdd vss folded_cascode_switch
XSN2  fold_n  ns_n  p2b p2 vdd vss folded_cascode_switch
XSN3  fold_p  ns_n  p1b p1 vdd vss folded_cascode_switch
XSN4  fold_n  ns_p  p1b p1 vdd vss folded_cascode_switch

* ---------------------------------------------------------------------------
* NMOS cascodes
* ---------------------------------------------------------------------------
XMC1  xn_p  vbn_casc ns_p vss sg13_hv_nmos w=40u l=2u   ; 10 uA, gm/ID 12, L for the 110 dB open-loop gain
XMC2  xn_n  vbn_casc ns_n vss sg13_hv_nmos w=40u l=2u

* ---------------------------------------------------------------------------
* Sources, fixed and common-mode controlled
* ---------------------------------------------------------------------------
* The fixed sources and the controlled sources at their 3 uA balance feed
* the 10.4 to 10.6 uA that each cascode branch carries once the sinks, the
* drawn pair tails and the fixed sources are taken with their narrow-width
* errors. cm_loop corrects an excess with only 5 to 7 uA per volt on each
* side, so W centres the output common mode over the corners, and leans
* towards the slow corner, where the swing is least.
XMF1  s_p  vbp_src vdd vdd sg13_hv_pmos w=15u l=8u    ; 7.5 uA fixed, 3.75x the bias diode
XMF2  s_n  vbp_src vdd vdd sg13_hv_pmos w=15u l=8u
XMV1  s_p  cmc     vdd vdd sg13_hv_pmos w=6u  l=4u   ; 3 uA nominal, up to 18 uA with the whole cm_loop tail
XMV2  s_n  cmc     vdd vdd sg13_hv_pmos w=6u  l=4u

* ---------------------------------------------------------------------------
* Source-side chopper
* ---------------------------------------------------------------------------
XSP1  s_p  ps_p  p2b p2 vdd vss folded_cascode_switch
XSP2  s_n  ps_n  p2b p2 vdd vss folded_cascode_switch
XSP3  s_p  ps_n  p1b p1 vdd vss folded_cascode_switch
XSP4  s_n  ps_p  p1b p1 vdd vss folded_cascode_switch

* ---------------------------------------------------------------------------
* PMOS cascodes
* ---------------------------------------------------------------------------
XMD1  xp_p  vbp_casc ps_p vdd sg13_hv_pmos w=40u l=2u   ; 10 uA, L for the 110 dB open-loop gain
XMD2  xp_n  vbp_casc ps_n vdd sg13_hv_pmos w=40u l=2u
.ends folded_cascode

* ---------------------------------------------------------------------------
* Low-impedance node switch
* ---------------------------------------------------------------------------
.subckt folded_cascode_switch a b on onb vdd vss
XMN  a on  b vss sg13_hv_nmos w=4u l=0.45u   ; carries 30 uA at most with 10 mV drop
XMP  a onb b vdd sg13_hv_pmos w=8u l=0.45u
.ends folded_cascode_switch
