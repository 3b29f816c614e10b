* ---------------------------------------------------------------------------
* bias.spice    Bias currents, cascode voltages and power-down
* ---------------------------------------------------------------------------
* Every NMOS current source in the amplifier is a scaled copy of the IBIAS
* diode (W/L = 5.33u/16u at 2 uA), so one nbias line sets them all.

.subckt bias vdd vss ibias nbias vbp_tail vbp_src vbp_casc vbn_casc on onb

* ---------------------------------------------------------------------------
* IBIAS input diode
* ---------------------------------------------------------------------------
XMSW   ibias  on     nin    vss  sg13_hv_nmos w=4u    l=0.45u   ; series switch, opens the pin when off
XMIN   nin    nbias  vss    vss  sg13_hv_nmos w=5.33u l=16u     ; sink replica at 2 uA, 1/15 of a sink
XMGATE nin    on     nbias  vss  sg13_hv_nmos w=1u    l=0.45u   ; diode connection, opened when off
XMOFF  nbias  onb    vss    vss  sg13_hv_nmos w=1u    l=0.45u   ; holds every NMOS source off

* ---------------------------------------------------------------------------
* PMOS generators, 2 uA each
* ---------------------------------------------------------------------------
XMN1   vbp_tail  nbias  vss  vss  sg13_hv_nmos w=5.33u l=16u    ; 2 uA into the tail diode
XMP1   vbp_tail  vbp_tail vdd vdd sg13_hv_pmos w=4u    l=4u     ; tail diode, tails are 10x (20 uA)

XMN2   vbp_src   nbias  vss  vss  sg13_hv_nmos w=5.33u l=16u    ; 2 uA into the source diode
XMP2   vbp_src   vbp_src vdd vdd  sg13_hv_pmos w=4u    l=8u     ; fixed cascode sources are 3.75x (7.5 uA)

XMN3   vbp_casc  nbias  vss  vss  sg13_hv_nmos w=5.33u l=16u    ; 2 uA into the cascode-gate diode
XMP3   vbp_casc  vbp_casc vdd vdd sg13_hv_pmos w=1u    l=5u     ; VDD-1.5 V, sources keep 0.45 V, cascodes 0.22 V at fast

* ---------------------------------------------------------------------------
* NMOS cascode gate
* ---------------------------------------------------------------------------
XMP4   vbn_casc  vbp_tail vdd vdd sg13_hv_pmos w=4u    l=4u     ; 2 uA from the tail mirror
XMN4   vbn_casc  vbn_casc vss vss sg13_hv_nmos w=1u    l=9u     ; 1.21 V, sinks keep 0.43 V, cascodes 0.17 V at fast

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------
XMC1   vbp_tail  on   vdd  vdd  sg13_hv_pmos w=1u l=0.45u
XMC2   vbp_src   on   vdd  vdd  sg13_hv_pmos w=1u l=0.45u
XMC3   vbp_casc  on   vdd  vdd  sg13_hv_pmos w=1u l=0.45u
XMC4   vbn_casc  onb  vss  vss  sg13_hv_nmos w=1u l=0.45u

* estimated wire loads
Cwire_nbias  nbias     vss 50f
Cwire_tail   vbp_tail  vss 50f
Cwire_src    vbp_src   vss 50f
Cwire_pcasc  vbp_casc  vss 50f
Cwire_ncasc  vbn_casc  vss 50f
.ends bias
