* ============================================================================
* rudq_quench.sp   dual-slope quench ramp, V-to-I and tail drive
* ============================================================================

.subckt rudq_quench quench hold vbrk vtg ib_qp ib_qn vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
xmqin1n      quench_b  quench    vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqin1p      quench_b  quench    vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqin2n      on        quench_b  vss       vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqin2p      on        quench_b  vdd       vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhinn       hold_b    hold      vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhinp       hold_b    hold      vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Bias lines
* ----------------------------------------------------------------------------
* Parallel units are one instance with m=N mult=N. The kit divides its
* mismatch draw by sqrt(l w mult), so the instance varies as the sum of N
* separate units would. With m alone every copy takes a full unit's draw.
* 40 uA into four diodes, 10 uA a unit. The clamp source, the pedestal and
* the DAC's offset all mirror this one line, so its error moves the clamp
* and the breakpoint offset together.
xmpb         ib_qp     ib_qp     vdd       vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.5 nf=1     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* 10 uA into ten diodes, 1 uA a unit
xmnb         ib_qn     ib_qn     vss       vss  sky130_fd_pr__nfet_01v8  w=0.5 l=1 nf=1     ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10 mult=10

* ----------------------------------------------------------------------------
* Clamp source and V-to-I
* ----------------------------------------------------------------------------
* The V-to-I subtracts from a fixed source, so the tail rises as the ramp
* falls and settles at the source current once the V-to-I is cut off.
* The mirror input is two tail units, a 24:1 mirror, which halves the pole
* of vtg against the 48 tail gates. The source, the V-to-I and the trickle
* are doubled with it, so the tail currents stay those of a 48:1 mirror.
* The two diodes are drawn in the core's tail row, where they share the
* tail's source strap, and this block drives their drains on vtg.

* 56 units, 28 a mirror input unit, 12.5 mA of tail at the clamp
xmmax        max_d     ib_qp     vdd       vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.5 nf=1     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=56 mult=56
* 40 mV drop at 560 uA
xmmaxon      vtg       quench_b  max_d     vdd  sky130_fd_pr__pfet_01v8  w=80 l=0.15 nf=1   ad=23.2 as=23.2 pd=160.58 ps=160.58
xmmaxoff     vss       on        max_d     vdd  sky130_fd_pr__pfet_01v8  w=20 l=0.15 nf=1   ad=5.8 as=5.8 pd=40.58 ps=40.58

* A 1 uA trickle a unit keeps the mirror input near threshold between
* bursts, so the first nanoseconds of the ramp are not spent charging the
* core's tail gates.
xmtrk        vtg       ib_qp     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1 nf=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2

* Between bursts the V-to-I current is dumped to vdd, which holds its drain
* near the level it meets on reconnection and avoids a kick into the ramp.
xmvion       vtg       on        vi_d      vss  sky130_fd_pr__nfet_01v8  w=40 l=0.15 nf=1   ad=11.6 as=11.6 pd=80.58 ps=80.58
xmvioff      vdd       quench_b  vi_d      vss  sky130_fd_pr__nfet_01v8  w=40 l=0.15 nf=1   ad=11.6 as=11.6 pd=80.58 ps=80.58
* V-to-I of eight units, 1 kohm against about 0.2 kohm of 1/gm, 16.5 mA/V
* of tail through the 24:1 mirror
xmvi         vi_d      ramp      vi_s      vss  sky130_fd_pr__nfet_01v8  w=25 l=0.5 nf=1    ad=7.25 as=7.25 pd=50.58 ps=50.58 m=8 mult=8
xrvi1        vi_s      vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34
xrvi2        vi_s      vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34
xrvi3        vi_s      vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34
xrvi4        vi_s      vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34
xrvi5        vi_s      vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34
xrvi6        vi_s      vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34
xrvi7        vi_s      vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34
xrvi8        vi_s      vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34

* ----------------------------------------------------------------------------
* Pedestal replica
* ----------------------------------------------------------------------------
* One V-to-I unit at 80 uA, an eighth of the main one. The ramp then starts
* 14% above the clamp source current and the tail rises within 3 ns of the
* edge.
xmped        ped       ib_qp     vdd       vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.5 nf=1     ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xmpedr       ped       ped       ped_s     vss  sky130_fd_pr__nfet_01v8  w=25 l=0.5 nf=1    ad=7.25 as=7.25 pd=50.58 ps=50.58
xrped        ped_s     vss       vss            sky130_fd_pr__res_high_po w=1.41 l=34

* ----------------------------------------------------------------------------
* Ramp capacitor and reset
* ----------------------------------------------------------------------------
* about 22 mV/ns at I_fast with the V-to-I gates
xcr1         ramp      vss                      sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* transmission gate, the pedestal is near 1.3 V
xmrstn       ramp      quench_b  ped       vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrstp       ramp      on        ped       vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Ramp current sinks
* ----------------------------------------------------------------------------
* I_fast is 25 and I_slow one of the same unit, so the ratio keeps its
* device count over corners and mismatch.
* 1 uA units
xmfast       fast_d    ib_qn     vss       vss  sky130_fd_pr__nfet_01v8  w=0.5 l=1 nf=1     ad=0.145 as=0.145 pd=1.58 ps=1.58 m=25 mult=25
xmslow       slow_d    ib_qn     vss       vss  sky130_fd_pr__nfet_01v8  w=0.5 l=1 nf=1     ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Current steering
* ----------------------------------------------------------------------------
* wide switches keep both unit drains at the ramp voltage
xmfon        ramp      fast_on   fast_d    vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfoff       vdd       fast_off  fast_d    vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmson        ramp      slow_on   slow_d    vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsoff       vdd       slow_off  slow_d    vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Breakpoint comparator
* ----------------------------------------------------------------------------
* A resistor-loaded preamplifier keeps its own swing small, so the high-gain
* stage behind it sees about eight times the ramp slope.
* 40 uA
xmcptl       pre_t     ib_qn     vss       vss  sky130_fd_pr__nfet_01v8  w=20 l=1 nf=1      ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcpr        pre_a     ramp      pre_t     vss  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=1   ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcpb        pre_b     vbrk      pre_t     vss  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=1   ad=5.8 as=5.8 pd=40.58 ps=40.58
* 15 kohm, 0.3 V drop
xrcpa        vdd       pre_a     vss            sky130_fd_pr__res_high_po w=0.35 l=14
xrcpb        vdd       pre_b     vss            sky130_fd_pr__res_high_po w=0.35 l=14
* 40 uA
xmctail      cmp_t     ib_qn     vss       vss  sky130_fd_pr__nfet_01v8  w=20 l=1 nf=1      ad=5.8 as=5.8 pd=40.58 ps=40.58
* short devices for 0.75 ns at the fast slope
xmcina       cmp_a     pre_a     cmp_t     vss  sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcinb       cmp_b     pre_b     cmp_t     vss  sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=1   ad=2.9 as=2.9 pd=20.58 ps=20.58
xmclda       cmp_a     cmp_a     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcldb       cmp_b     cmp_a     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb1n       cmp_o     cmp_b     vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb1p       cmp_o     cmp_b     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb2n       brk       cmp_o     vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb2p       brk       cmp_o     vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Trip latch
* ----------------------------------------------------------------------------
xmtrpn1      trip      quench_b  vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrpn2      trip      trip_b    vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrpp1      trp_s1    quench_b  vdd       vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtrpp2      trip      trip_b    trp_s1    vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtrnn1      trip_b    brk       vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrnn2      trip_b    trip      vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrnp1      trn_s1    brk       vdd       vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtrnp2      trip_b    trip      trn_s1    vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Slow window one-shot
* ----------------------------------------------------------------------------
xmosrn1      os_run_b  trip      osr_s1    vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmosrn2      osr_s1    hold_b    vss       vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmosrp1      os_run_b  trip      vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmosrp2      os_run_b  hold_b    vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmosrn       os_run    os_run_b  vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmosrp       os_run    os_run_b  vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmospre      os_c      os_run    vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmossw       os_c      os_run    os_m      vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 uA, five ramp units
xmossrc      os_m      ib_qn     vss       vss  sky130_fd_pr__nfet_01v8  w=0.5 l=1 nf=1     ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5 mult=5
* 90 ns to the inverter threshold
xcos         os_c      vss                      sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xmosdn       os_done   os_c      vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmosdp       os_done   os_c      vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmosdbn      os_done_b os_done   vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmosdbp      os_done_b os_done   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Segment select
* ----------------------------------------------------------------------------
xmfseln1     fast_ok   trip      fsel_s1   vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfseln2     fsel_s1   os_done_b vss       vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfselp1     fast_ok   trip      vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfselp2     fast_ok   os_done_b vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfonn1      fast_off  on        fon_s1    vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfonn2      fon_s1    fast_ok   vss       vss  sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfonp1      fast_off  on        vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfonp2      fast_off  fast_ok   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfonn       fast_on   fast_off  vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfonp       fast_on   fast_off  vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsonn1      slow_off  trip      son_s1    vss  sky130_fd_pr__nfet_01v8  w=3 l=0.15 nf=1    ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsonn2      son_s1    os_done_b son_s2    vss  sky130_fd_pr__nfet_01v8  w=3 l=0.15 nf=1    ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsonn3      son_s2    hold_b    vss       vss  sky130_fd_pr__nfet_01v8  w=3 l=0.15 nf=1    ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsonp1      slow_off  trip      vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsonp2      slow_off  os_done_b vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsonp3      slow_off  hold_b    vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsonn       slow_on   slow_off  vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsonp       slow_on   slow_off  vdd       vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rudq_quench
