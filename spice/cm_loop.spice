* ---------------------------------------------------------------------------
* cm_loop.spice    Output common-mode amplifier and VDD/2 reference
* ---------------------------------------------------------------------------
* The sense device is one fifth of the reference device, so at balance it
* carries one sixth of the tail. With both outputs high it takes the whole
* tail, and the controlled sources rise from 3 uA to 18 uA each. With the
* 7.5 uA fixed part that is 25.5 uA a side, which lifts the folded-cascode
* outputs even with pair B cut off.

.subckt cm_loop vdd vss cm cmc nbias on onb

* ---------------------------------------------------------------------------
* VDD/2 reference
* ---------------------------------------------------------------------------
XMREF  rtop  onb   vdd   vdd  sg13_hv_pmos w=8u l=0.45u    ; cuts the divider when off, 3 mV drop
XRREF1 rtop  ref   vss   rhigh w=3u l=720u                 ; 330 kOhm, 5 uA at 3.3 V in both, 3u for matching
XRREF2 ref   vss   vss   rhigh w=3u l=720u

* ---------------------------------------------------------------------------
* Sense pair
* ---------------------------------------------------------------------------
XMCS   cmc   cm    tail  vss  sg13_hv_nmos w=2.8u l=11.2u ng=2   ; sense side, 2 uA at balance, gm/ID near 5
XMCR   vdd   ref   tail  vss  sg13_hv_nmos w=14u l=11.2u ng=10   ; reference side, 10 uA at balance
XMCT   tail  nbias vss   vss  sg13_hv_nmos w=32u l=16u ng=6 ; 12 uA tail, six fingers of the bias diode

* ---------------------------------------------------------------------------
* Source control diode
* ---------------------------------------------------------------------------
XMCD   cmc   cmc   vdd   vdd  sg13_hv_pmos w=4u  l=4u      ; 2 uA, the controlled sources are 1.5x
XMCK   cmc   on    vdd   vdd  sg13_hv_pmos w=1u  l=0.45u   ; power-down clamp
.ends cm_loop
