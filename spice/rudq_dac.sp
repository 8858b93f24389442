* ============================================================================
* rudq_dac.sp      6-bit breakpoint DAC into a V-to-I replica
* ============================================================================

.subckt rudq_dac code5 code4 code3 code2 code1 code0 vbrk ib_dac ib_qp vdd vss

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
xmcin5n      code5_b   code5     vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcin5p      code5_b   code5     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbf5n      code5_buf code5_b   vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcbf5p      code5_buf code5_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcin4n      code4_b   code4     vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcin4p      code4_b   code4     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbf4n      code4_buf code4_b   vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcbf4p      code4_buf code4_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcin3n      code3_b   code3     vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcin3p      code3_b   code3     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbf3n      code3_buf code3_b   vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcbf3p      code3_buf code3_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcin2n      code2_b   code2     vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcin2p      code2_b   code2     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbf2n      code2_buf code2_b   vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcbf2p      code2_buf code2_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcin1n      code1_b   code1     vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcin1p      code1_b   code1     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbf1n      code1_buf code1_b   vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcbf1p      code1_buf code1_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcin0n      code0_b   code0     vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcin0p      code0_b   code0     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbf0n      code0_buf code0_b   vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcbf0p      code0_buf code0_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Reference line
* ----------------------------------------------------------------------------
* 10 uA over 17 units, about 0.59 uA a unit
* w=1 l=6 unit, 0.27 V of vdsat and about 1.4% sigma of current
xmref        ib_dac    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1 l=6 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58 m=17 mult=17

* ----------------------------------------------------------------------------
* Offset units
* ----------------------------------------------------------------------------
* Three clamp source units of the quench's line set the breakpoint at code
* 63. The clamp and the offset then take the same line's error, which
* cancels in their difference, the breakpoint.
xmoff        vbrk      ib_qp     vdd       vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.5 nf=1     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3

* ----------------------------------------------------------------------------
* Binary units
* ----------------------------------------------------------------------------
* Every weight is a count of units, given as m=N mult=N. The kit divides
* the one mismatch draw of an instance by sqrt(l w mult), so a weight varies
* as N separate units would. With m alone it would take a full unit's draw.
* The 80 units on ib_dac and one dummy are meant for one 9 x 9 array, with
* bit 0 at its centre and the other bits in point-symmetric pairs about it.

* bit 0
xmbit0       bit0_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1 l=6 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xmbit1       bit1_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1 l=6 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* bit 2
xmbit2       bit2_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1 l=6 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4

* bit 3
xmbit3       bit3_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1 l=6 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

* bit 4
xmbit4       bit4_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1 l=6 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16

* bit 5
xmbit5       bit5_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1 l=6 nf=1       ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* A unit is steered to vbrk when its bit is low. The replica current falls
* as the code rises, which raises the tail current at the comparator trip.
* Unused units are dumped to vss rather than switched off. Their drains then
* stay between 1.2 and 1.4 V, close to the vbrk range, and little charge is
* kicked into the 4.3 pF gate line, which recovers with a time constant of
* about 70 ns.
* 0.5 um a unit, under 10 mV of drop
xmsw0        vbrk      code0_buf bit0_d    vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsw1        vbrk      code1_buf bit1_d    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw2        vbrk      code2_buf bit2_d    vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw3        vbrk      code3_buf bit3_d    vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsw4        vbrk      code4_buf bit4_d    vdd  sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsw5        vbrk      code5_buf bit5_d    vdd  sky130_fd_pr__pfet_01v8  w=16 l=0.15 nf=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
* 0.42 um by 1.5 um a unit, which balances settling at ss_hot and ss_cold
xmdump0      vss       code0_b   bit0_d    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdump1      vss       code1_b   bit1_d    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=1.5 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdump2      vss       code2_b   bit2_d    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=1.5 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdump3      vss       code3_b   bit3_d    vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=1.5 nf=1  ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmdump4      vss       code4_b   bit4_d    vdd  sky130_fd_pr__pfet_01v8  w=6.72 l=1.5 nf=1  ad=1.949 as=1.949 pd=14.02 ps=14.02
xmdump5      vss       code5_b   bit5_d    vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=1.5 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46

* ----------------------------------------------------------------------------
* V-to-I replica
* ----------------------------------------------------------------------------
* One unit of the quench V-to-I, a quarter of the main one.
xmrep        vbrk      vbrk      rep_s     vss  sky130_fd_pr__nfet_01v8  w=25 l=0.5 nf=1    ad=7.25 as=7.25 pd=50.58 ps=50.58
xrrep        rep_s     vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34
* holds vbrk against comparator kickback
xcbrk        vbrk      vss                      sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends rudq_dac
