* ============================================================================
* rudq_bias.sp     reference mirrors with power-down switches
* ============================================================================

.subckt rudq_bias iref pd ib_det ib_qp ib_qn ib_dac vdd vss

* ----------------------------------------------------------------------------
* Power-down input
* ----------------------------------------------------------------------------
xmpdin       pd_b      pd        vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdip       pd_b      pd        vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdbn       pd_on     pd_b      vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdbp       pd_on     pd_b      vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Reference lines
* ----------------------------------------------------------------------------
* 10 uA, low overdrive for the output compliance
xmref        iref      iref      vss       vss  sky130_fd_pr__nfet_01v8  w=10 l=2 nf=1      ad=2.9 as=2.9 pd=20.58 ps=20.58
xcref        iref      vss                      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmpbr        pline_d   iref      vss       vss  sky130_fd_pr__nfet_01v8  w=10 l=2 nf=1      ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpline      pline_d   pline_d   vdd       vdd  sky130_fd_pr__pfet_01v8  w=8 l=1 nf=1       ad=2.32 as=2.32 pd=16.58 ps=16.58
xcpline      pline_d   vdd                      sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Sink outputs
* ----------------------------------------------------------------------------
* The mirrors keep running in power-down and only the series switches open,
* so the gate lines stay at their final value.
* 10 uA to the detector and the DAC, 40 uA to the quench pfet line
xmdet        det_d     iref      vss       vss  sky130_fd_pr__nfet_01v8  w=10 l=2 nf=1      ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsdet       ib_det    pd_b      det_d     vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqp         qp_d      iref      vss       vss  sky130_fd_pr__nfet_01v8  w=10 l=2 nf=1      ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
xmsqp        ib_qp     pd_b      qp_d      vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdac        dac_d     iref      vss       vss  sky130_fd_pr__nfet_01v8  w=10 l=2 nf=1      ad=2.9 as=2.9 pd=20.58 ps=20.58
* The DAC branch stays on through pd. Its gate line carries 4.3 pF, and
* restarting it took 0.46 us, longer than a release-to-burst interval.
xmsdac       ib_dac    vdd       dac_d     vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Source output
* ----------------------------------------------------------------------------
* 10 uA into the quench nfet line
xmqn         qn_d      pline_d   vdd       vdd  sky130_fd_pr__pfet_01v8  w=8 l=1 nf=1       ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsqn        ib_qn     pd_on     qn_d      vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rudq_bias
