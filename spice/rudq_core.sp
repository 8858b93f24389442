* ============================================================================
* rudq_core.sp   cross-coupled NMOS core, bank and tail
* ============================================================================

.subckt rudq_core tank_p tank_n ant_p ant_n vtg bank4 bank3 bank2 bank1 bank0
+ vdd vss

* ----------------------------------------------------------------------------
* Cross-coupled pair
* ----------------------------------------------------------------------------
* 12 fingers of 6 um a side, gm/ID about 9 at onset, l=0.25 for lower noise
* Drawn as 2-finger units (source, gate, drain, gate, source) so the two
* sides interdigitate. Each unit is its own instance and mismatch draw.
* 72 um a side keeps the tail node above 0.5 V at ss_cold with the clamp.
* Gate strapped at both finger ends: 6 um of 0.25 um poly is 24 sq, about
* 1.2 kohm end to end, 96 ohm seen from both ends, against about 12 fF of
* gate a finger, so omega R_g C_gs is about 0.02 at 2.44 GHz.
xpair_p1    tank_p  tank_n  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_p2    tank_p  tank_n  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_p3    tank_p  tank_n  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_p4    tank_p  tank_n  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_p5    tank_p  tank_n  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_p6    tank_p  tank_n  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_n1    tank_n  tank_p  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_n2    tank_n  tank_p  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_n3    tank_n  tank_p  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_n4    tank_n  tank_p  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_n5    tank_n  tank_p  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
xpair_n6    tank_n  tank_p  tail    vss     sky130_fd_pr__nfet_01v8     w=12 l=0.25 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* ----------------------------------------------------------------------------
* Tail, 48 mirror units and the mirror input on vtg
* ----------------------------------------------------------------------------
* 48 x 250 uA = 12 mA clamp, unit shared with the mirror input
* Units are separate instances, so the mirror ratio averages 48 draws.
xtail01     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail02     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail03     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail04     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail05     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail06     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail07     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail08     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail09     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail10     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail11     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail12     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail13     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail14     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail15     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail16     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail17     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail18     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail19     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail20     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail21     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail22     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail23     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail24     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail25     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail26     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail27     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail28     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail29     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail30     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail31     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail32     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail33     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail34     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail35     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail36     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail37     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail38     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail39     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail40     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail41     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail42     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail43     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail44     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail45     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail46     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail47     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail48     tail    vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror input, two of the same units between tail units 24 and 25, so the
* 24:1 mirror senses the tail's own source strap. They are separate
* instances for the same reason as the tail units.
xdiode1     vtg     vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode2     vtg     vtg     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Tail capacitor
* ----------------------------------------------------------------------------
* At the clamp the common-source node swings at twice the carrier, and the
* charge it takes each half-cycle passes through the on device in quadrature
* with the tank voltage. That lifts the free-running frequency up to 12 MHz
* above the tank's resonance at the onset bias, where the sensitivity window
* is centred. 7.3 pF holds the node at 2f (4.5 ohm at 4.9 GHz) and brings the
* two within 1.7 MHz at every corner. It adds nothing in the differential
* mode, so onset and the window are unchanged, and the clamp swing rises
* about 1 dB. Bottom plates on vss.
xctail1     tail    vss                     sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xctail2     tail    vss                     sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xctail3     tail    vss                     sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xctail4     tail    vss                     sky130_fd_pr__cap_mim_m3_1  w=30 l=30

* ----------------------------------------------------------------------------
* Antenna coupling
* ----------------------------------------------------------------------------
* 0.9 pF a side, so the 100 ohm port loads the tank to about 310 ohm diff
xcouple_p   tank_p  ant_p                   sky130_fd_pr__cap_mim_m3_1  w=21 l=21
xcouple_n   tank_n  ant_n                   sky130_fd_pr__cap_mim_m3_1  w=21 l=21

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* 0.86 pF diff, places 2.44 GHz between codes 14 and 15 on the extracted core
* It is 0.2 pF below the schematic's need, which the drawn tank wiring adds.
* The two halves have opposite orientation so that both tank nodes see the
* same bottom-plate load.
xfixed_a    tank_p  tank_n                  sky130_fd_pr__cap_mim_m3_1  w=14.70 l=14.70
xfixed_b    tank_n  tank_p                  sky130_fd_pr__cap_mim_m3_1  w=14.70 l=14.70

* ----------------------------------------------------------------------------
* Capacitor bank
* ----------------------------------------------------------------------------
* A bit high turns its MIM pair on through a series switch, and two small
* clamps hold the switch nodes at vss. With the bit low, large resistors pull
* the switch nodes up to the inverted bit. An off switch then has drain and
* source near vdd and its gate at vss, so the tank swing cannot forward-bias
* its junctions. A bit turned off needs about 3 x 41 kohm x 1.1 pF (MSB) to
* settle, while a bit turned on settles in well under 1 ns.

* unit MIM 74 fF a side, LSB about 19 MHz at 2.44 GHz
* 5.9 um units put code 31 at 2.169 GHz at tt (true frequency), 27 MHz below
* the bank_bottom limit, with room for extracted wiring to lower the top end
* unit switch one 16 um finger, on-state Q of a unit near 35
* The finger's gate is contacted at both ends. 16 um of 0.15 um poly is
* 107 sq, about 5.1 kohm end to end and 0.43 kohm seen from both ends. The
* gate is a static control and the two channel ends swing in antiphase, so
* no RF current flows in it and R_g adds no loss.
* clamps 1 um a unit, only needed to discharge the switch nodes
* bias resistors about 41 kohm, far above the 1 kohm of a unit MIM
* input inverters at minimum size, the bits are static

* bit 4, 16 units
xinv4_in_n  off4    bank4   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4_in_p  off4    bank4   vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv4_out_n on4     off4    vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4_out_p on4     off4    vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbank4_p    tank_p  sw4_p                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=16
xbank4_n    tank_n  sw4_n                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=16
xswitch4    sw4_p   on4     sw4_n   vss     sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16
* one clamp finger of 16 um a side, as drawn, so ngspice loads fewer instances
xclamp4_p   sw4_p   on4     vss     vss     sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
xclamp4_n   sw4_n   on4     vss     vss     sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
xbias4_p    sw4_p   off4    vss             sky130_fd_pr__res_high_po_0p35 l=40
xbias4_n    sw4_n   off4    vss             sky130_fd_pr__res_high_po_0p35 l=40

* bit 3, 8 units
xinv3_in_n  off3    bank3   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_in_p  off3    bank3   vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv3_out_n on3     off3    vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_out_p on3     off3    vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbank3_p    tank_p  sw3_p                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=8
xbank3_n    tank_n  sw3_n                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=8
xswitch3    sw3_p   on3     sw3_n   vss     sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8
* one clamp finger of 8 um a side, as drawn, so ngspice loads fewer instances
xclamp3_p   sw3_p   on3     vss     vss     sky130_fd_pr__nfet_01v8     w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
xclamp3_n   sw3_n   on3     vss     vss     sky130_fd_pr__nfet_01v8     w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
xbias3_p    sw3_p   off3    vss             sky130_fd_pr__res_high_po_0p35 l=40
xbias3_n    sw3_n   off3    vss             sky130_fd_pr__res_high_po_0p35 l=40

* bit 2, 4 units
xinv2_in_n  off2    bank2   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_in_p  off2    bank2   vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_out_n on2     off2    vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_out_p on2     off2    vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbank2_p    tank_p  sw2_p                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=4
xbank2_n    tank_n  sw2_n                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=4
xswitch2    sw2_p   on2     sw2_n   vss     sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4
* one clamp finger of 4 um a side, as drawn, so ngspice loads fewer instances
xclamp2_p   sw2_p   on2     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xclamp2_n   sw2_n   on2     vss     vss     sky130_fd_pr__nfet_01v8     w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xbias2_p    sw2_p   off2    vss             sky130_fd_pr__res_high_po_0p35 l=40
xbias2_n    sw2_n   off2    vss             sky130_fd_pr__res_high_po_0p35 l=40

* bit 1, 2 units
xinv1_in_n  off1    bank1   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_in_p  off1    bank1   vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1_out_n on1     off1    vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_out_p on1     off1    vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbank1_p    tank_p  sw1_p                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=2
xbank1_n    tank_n  sw1_n                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=2
xswitch1    sw1_p   on1     sw1_n   vss     sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
* one clamp finger of 2 um a side, as drawn, so ngspice loads fewer instances
xclamp1_p   sw1_p   on1     vss     vss     sky130_fd_pr__nfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xclamp1_n   sw1_n   on1     vss     vss     sky130_fd_pr__nfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xbias1_p    sw1_p   off1    vss             sky130_fd_pr__res_high_po_0p35 l=40
xbias1_n    sw1_n   off1    vss             sky130_fd_pr__res_high_po_0p35 l=40

* bit 0, one unit
xinv0_in_n  off0    bank0   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0_in_p  off0    bank0   vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv0_out_n on0     off0    vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0_out_p on0     off0    vdd     vdd     sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbank0_p    tank_p  sw0_p                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=1
xbank0_n    tank_n  sw0_n                   sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9 m=1
xswitch0    sw0_p   on0     sw0_n   vss     sky130_fd_pr__nfet_01v8     w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
xclamp0_p   sw0_p   on0     vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xclamp0_n   sw0_n   on0     vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xbias0_p    sw0_p   off0    vss             sky130_fd_pr__res_high_po_0p35 l=40
xbias0_n    sw0_n   off0    vss             sky130_fd_pr__res_high_po_0p35 l=40

.ends rudq_core
