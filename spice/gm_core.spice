* ---------------------------------------------------------------------------
* gm_core.spice    Input and feedback pairs, choppers and DEM multiplexer
* ---------------------------------------------------------------------------
* The multiplexer exchanges the pairs at their gates with crossed polarity,
* so both pairs keep their drains and no switch carries signal current.

.subckt gm_core vdd vss inp inn fbp fbn fold_p fold_n vbp_tail vbp_casc
+ p1 p1b p2 p2b m0 m0b m1 m1b

* ---------------------------------------------------------------------------
* Input chopper
* ---------------------------------------------------------------------------
XSI1  inp  cin_p  p1 p1b vdd vss gm_core_switch
XSI2  inn  cin_n  p1 p1b vdd vss gm_core_switch
XSI3  inp  cin_n  p2 p2b vdd vss gm_core_switch
XSI4  inn  cin_p  p2 p2b vdd vss gm_core_switch

* ---------------------------------------------------------------------------
* Feedback chopper
* ---------------------------------------------------------------------------
XSF1  fbp  cfb_p  p1 p1b vdd vss gm_core_switch
XSF2  fbn  cfb_n  p1 p1b vdd vss gm_core_switch
XSF3  fbp  cfb_n  p2 p2b vdd vss gm_core_switch
XSF4  fbn  cfb_p  p2 p2b vdd vss gm_core_switch

* ---------------------------------------------------------------------------
* DEM multiplexer
* ---------------------------------------------------------------------------
* state 0: input to pair A, feedback to pair B
XSM1  cin_p  ga_p  m0 m0b vdd vss gm_core_switch
XSM2  cin_n  ga_n  m0 m0b vdd vss gm_core_switch
XSM3  cfb_p  gb_p  m0 m0b vdd vss gm_core_switch
XSM4  cfb_n  gb_n  m0 m0b vdd vss gm_core_switch

* state 1: feedback to pair A and input to pair B, both crossed
XSM5  cfb_n  ga_p  m1 m1b vdd vss gm_core_switch
XSM6  cfb_p  ga_n  m1 m1b vdd vss gm_core_switch
XSM7  cin_n  gb_p  m1 m1b vdd vss gm_core_switch
XSM8  cin_p  gb_n  m1 m1b vdd vss gm_core_switch

* ---------------------------------------------------------------------------
* Pair A
* ---------------------------------------------------------------------------
XMTA   tca    vbp_tail vdd   vdd   sg13_hv_pmos w=40u  l=4u        ; 20 uA tail, gm/ID 6 for low noise and match
XMTCA  taila  vbp_casc tca   vdd   sg13_hv_pmos w=40u  l=1u        ; tail cascode, holds Gm against input CM
XMA1   fold_p ga_p     taila taila sg13_hv_pmos w=160u l=2u ng=8   ; 10 uA at gm/ID 14, 320 um2 for 0.25 mV sigma
XMA2   fold_n ga_n     taila taila sg13_hv_pmos w=160u l=2u ng=8

* ---------------------------------------------------------------------------
* Pair B, drains crossed against pair A
* ---------------------------------------------------------------------------
XMTB   tcb    vbp_tail vdd   vdd   sg13_hv_pmos w=40u  l=4u
XMTCB  tailb  vbp_casc tcb   vdd   sg13_hv_pmos w=40u  l=1u
XMB1   fold_n gb_p     tailb tailb sg13_hv_pmos w=160u l=2u ng=8
XMB2   fold_p gb_n     tailb tailb sg13_hv_pmos w=160u l=2u ng=8
.ends gm_core

* ---------------------------------------------------------------------------
* Gate-path transmission gate
* ---------------------------------------------------------------------------
.subckt gm_core_switch a b on onb vdd vss
XMN  a on  b vss sg13_hv_nmos w=3u l=0.45u   ; with the PMOS under 1 kOhm at 1.5 V, slow corner
XMP  a onb b vdd sg13_hv_pmos w=6u l=0.45u   ; twice the NMOS width to balance injection
.ends gm_core_switch
