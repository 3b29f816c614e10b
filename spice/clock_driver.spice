* ---------------------------------------------------------------------------
* clock_driver.spice    Level shifters and non-overlapping switch phases
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Clock driver
* ---------------------------------------------------------------------------
.subckt clock_driver vdd vss vdd_logic chop dem range en p1 p1b p2 p2b m0 m0b m1 m1b h hb l lb on onb

* Level shifters
Xchop   vdd vss vdd_logic chop  chop_high  chop_low  clock_driver_shifter
Xdem    vdd vss vdd_logic dem   dem_high   dem_low   clock_driver_shifter
Xrange  vdd vss vdd_logic range range_high range_low clock_driver_shifter
Xen     vdd vss vdd_logic en    en_high    en_low    clock_driver_shifter

* Break-before-make phase pairs
Xchopper vdd vss chop_high  chop_low  p1 p1b p2 p2b clock_driver_phases
Xmux     vdd vss dem_high   dem_low   m0 m0b m1 m1b clock_driver_phases
Xgain    vdd vss range_high range_low h  hb  l  lb  clock_driver_phases

* Enable
Xon_inverter  vdd vss en_high onb clock_driver_driver
Xonb_inverter vdd vss onb     on  clock_driver_driver

.ends clock_driver

* ---------------------------------------------------------------------------
* Level shifter, 1.2 V logic to VDD
* ---------------------------------------------------------------------------
.subckt clock_driver_shifter vdd vss vdd_logic in out outb

* Complement on the logic supply
XMinp  inb in vdd_logic vdd_logic sg13_hv_pmos w=0.6u l=0.4u  $ twice the NMOS, weak hv PMOS at 1.08 V
XMinn  inb in vss       vss       sg13_hv_nmos w=0.3u l=0.45u $ minimum, drives one shifter gate

* Cross-coupled latch
XMlp   outb out  vdd vdd sg13_hv_pmos w=0.3u l=2u   $ W/L 0.15, so the 1.08 V pull-down wins
XMrp   out  outb vdd vdd sg13_hv_pmos w=0.3u l=2u   $ same as its partner
XMln   outb in   vss vss sg13_hv_nmos w=2.4u l=0.45u $ W/L 5.3, 35 times the PMOS
XMrn   out  inb  vss vss sg13_hv_nmos w=2.4u l=0.45u $ same as its partner

* Wire loads
XCin   inb  vss cparasitic c=2f
XCout  out  vss cparasitic c=3f
XCoutb outb vss cparasitic c=3f

.ends clock_driver_shifter

* ---------------------------------------------------------------------------
* Break-before-make pair with its complements
* ---------------------------------------------------------------------------
* first is high while in is low. Each side may rise only once the other
* side's last output to turn off, first or second, has fallen.
.subckt clock_driver_phases vdd vss in inb first firstb second secondb

* First side
Xfirst_gate   vdd vss in    second first_request   clock_driver_nor
Xfirst_delay  vdd vss first_request first_delayed  clock_driver_delay
Xfirst_bar    vdd vss first_delayed firstb         clock_driver_driver
Xfirst_out    vdd vss firstb first                 clock_driver_driver

* Second side
Xsecond_gate  vdd vss inb   first  second_request  clock_driver_nor
Xsecond_delay vdd vss second_request second_delayed clock_driver_delay
Xsecond_bar   vdd vss second_delayed secondb       clock_driver_driver
Xsecond_out   vdd vss secondb second               clock_driver_driver

.ends clock_driver_phases

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------
.subckt clock_driver_nor vdd vss a b out
XMpa  mid a   vdd vdd sg13_hv_pmos w=0.6u l=0.4u  $ two in series, twice the NMOS
XMpb  out b   mid vdd sg13_hv_pmos w=0.6u l=0.4u  $ same as XMpa
XMna  out a   vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum
XMnb  out b   vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum
XCout out vss cparasitic c=2f
.ends clock_driver_nor

* Two slow inverters set the dead time together with the gate loads.
.subckt clock_driver_delay vdd vss in out
XMp1  mid in  vdd vdd sg13_hv_pmos w=0.3u l=13u $ long channel sets the 35 ns dead time
XMn1  mid in  vss vss sg13_hv_nmos w=0.3u l=13u $ long channel sets the 35 ns dead time
XMp2  out mid vdd vdd sg13_hv_pmos w=0.3u l=13u $ long channel sets the 35 ns dead time
XMn2  out mid vss vss sg13_hv_nmos w=0.3u l=13u $ long channel sets the 35 ns dead time
XCmid mid vss cparasitic c=2f
XCout out vss cparasitic c=2f
.ends clock_driver_delay

.subckt clock_driver_driver vdd vss in out
XMp   out in  vdd vdd sg13_hv_pmos w=2u l=0.4u  $ 0.3 pF edge of a few ns
XMn   out in  vss vss sg13_hv_nmos w=1u l=0.45u $ half the PMOS, balanced edges
XCout out vss cparasitic c=3f
.ends clock_driver_driver
