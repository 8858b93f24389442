* ============================================================================
* rudq_dac.sp      6-bit breakpoint DAC into a V-to-I replica
* ============================================================================

.subckt rudq_dac code5 code4 code3 code2 code1 code0 vbrk ib_dac vdd vss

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
* 10 uA over 26 units, one LSB a unit
xmref        ib_dac    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26

* ----------------------------------------------------------------------------
* Offset and binary units
* ----------------------------------------------------------------------------
* A unit is switched in when its bit is low. The replica current falls as the
* code rises, which raises the tail current at the comparator trip.
* sets the breakpoint at code 63
xmbase       vbrk      ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=90
* 0.38 uA units, 66 uA of tail each
xmbit0       bit0_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbit1       bit1_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xmbit2       bit2_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xmbit3       bit3_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xmbit4       bit4_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xmbit5       bit5_d    ib_dac    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xmsw0        vbrk      code0_buf bit0_d    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw1        vbrk      code1_buf bit1_d    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw2        vbrk      code2_buf bit2_d    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw3        vbrk      code3_buf bit3_d    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw4        vbrk      code4_buf bit4_d    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw5        vbrk      code5_buf bit5_d    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* V-to-I replica
* ----------------------------------------------------------------------------
* One unit of the quench V-to-I, a quarter of the main one.
xmrep        vbrk      vbrk      rep_s     vss  sky130_fd_pr__nfet_01v8  w=25 l=0.5 nf=1    ad=7.25 as=7.25 pd=50.58 ps=50.58
xrrep        rep_s     vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34
* holds vbrk against comparator kickback
xcbrk        vbrk      vss                      sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends rudq_dac
