* ============================================================================
* rudq_det.sp   tank onset detector and control strobe
* ============================================================================

.subckt rudq_det tank_p tank_n ctap quench ib_det onset clk_ctrl vdd vss

* ctap stays in the port list but is unused, because the reference is now
* sampled from the peak node itself.

* ============================================================================
* Bias from ib_det
* ============================================================================

* 10 uA diode, 2.5 uA a unit, about 0.7 V at ib_det
xmp_bias    ib_det  ib_det  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* one unit, 2.5 uA into the nfet diode
xmp_feed    nbias   ib_det  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet diode 6 um wide, 0.42 uA in each 1 um sink
xmn_diode   nbias   nbias   vss  vss  sky130_fd_pr__nfet_01v8  w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ============================================================================
* Peak rectifier and sampled reference
* ============================================================================

* Followers run in weak inversion, where the rectified shift is largest.
* 2 x 0.2 um loads each tank node with about 2 fF.
xmn_follow_p  vdd  tank_p  peak  vss  sky130_fd_pr__nfet_01v8  w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_follow_n  vdd  tank_n  peak  vss  sky130_fd_pr__nfet_01v8  w=2 l=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 3 units, 1.25 uA
xmn_sink_peak  peak  nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3

* hold, 1.25 uA discharges a 0 dBm peak in about 100 ns
xc_peak  peak  vss  sky130_fd_pr__cap_mim_m3_1  w=13 l=13

* The reference tracks the idle peak level through the off-time and is
* isolated at quench rising, so follower and sink offsets cancel.
* Peak idles near 0.89 V at ss_cold, where the pfet barely conducts, so the
* nfet is sized for about 45 kohm there (17 ns with the ref cap).
xmn_track   peak  track    ref  vss  sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* equal width, so the two gate edges inject about equal and opposite charge
xmp_track   peak  track_b  ref  vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* equal cap to balance the comparator kickback
xc_ref   ref   vss  sky130_fd_pr__cap_mim_m3_1  w=13 l=13

* Lift rises and lift_b falls 20 ns after the reference is isolated. The
* area difference (4.8 fF of 390 fF) raises ref by about 21 mV, less 1 mV of
* switch charge, which sets the 140 mV threshold and scales with the supply.
xc_gap_up    ref  lift    sky130_fd_pr__cap_mim_m3_1  w=2.5 l=2.5
xc_gap_down  ref  lift_b  sky130_fd_pr__cap_mim_m3_1  w=2 l=2

* ============================================================================
* Quench input buffer
* ============================================================================

xmn_qin     quench_b    quench      vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_qin     quench_b    quench      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn_qbuf    quench_buf  quench_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp_qbuf    quench_buf  quench_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* strobe is high while quench is low and drives the delay
xmn_strobe  strobe      quench_buf  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_strobe  strobe      quench_buf  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* StrongARM comparator
* ============================================================================

* weak tail, so the pair integrates for about 1 ns before the latch fires
xmn_tail    tail      eval     vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 4 x 1 um each, about 3.5 mV sigma across the pair
xmn_in_peak  node_a   peak     tail  vss  sky130_fd_pr__nfet_01v8  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_in_ref   node_b   ref      tail  vss  sky130_fd_pr__nfet_01v8  w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
xmn_latch_a  out_a    out_b    node_a  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_latch_b  out_b    out_a    node_b  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_latch_a  out_a    out_b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_latch_b  out_b    out_a    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge outside the evaluate window
xmp_pre_a    out_a    eval     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_pre_b    out_b    eval     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_pre_na   node_a   eval     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_pre_nb   node_b   eval     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ============================================================================
* SR latch and output
* ============================================================================

* Two inverters isolate each comparator output. Both buffers sit in the same
* state during precharge, so the latch state adds no offset or hysteresis.
xmn_buf_a0   out_a_b  out_a    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_buf_a0   out_a_b  out_a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_buf_a1   set_b    out_a_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_buf_a1   set_b    out_a_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_buf_b0   out_b_b  out_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_buf_b0   out_b_b  out_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_buf_b1   clear_b  out_b_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_buf_b1   clear_b  out_b_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set_b low sets flag, clear_b low clears it
xmp_set_a    flag     set_b    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_set_b    flag     flag_b   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_set_a    flag     set_b    set_mid vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_set_b    set_mid  flag_b   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xmp_clr_a    flag_b   clear_b  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_clr_b    flag_b   flag     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_clr_a    flag_b   clear_b  clr_mid vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_clr_b    clr_mid  flag     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer, taken from flag_b so both latch nodes see one gate each
xmn_out0     onset_b  flag     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_out0     onset_b  flag     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_dummy    dummy_b  flag_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_dummy    dummy_b  flag_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_out1     onset    onset_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out1     onset    onset_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Strobe delay to clk_ctrl
* ============================================================================

* The delay takes no bias, so clk_ctrl keeps running through pd.
* 100 kohm and 0.3 pF, about 20 ns to half supply
xr_delay     strobe   delay   vss  sky130_fd_pr__res_high_po  w=0.35 l=98
xc_delay     delay    vss     sky130_fd_pr__cap_mim_m3_1  w=12 l=13

* long channel on the slow edge to limit crowbar current
xmn_delay0   delay_b  delay    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_delay0   delay_b  delay    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_delay1   clk_ctrl delay_b  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_delay1   clk_ctrl delay_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Evaluate and track phases
* ============================================================================

* The comparator evaluates only until clk_ctrl rises and then rests in
* precharge, so its kickback has settled before ref is isolated.
xmn_lift_b   lift_b   delay_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_lift_b   lift_b   delay_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_lift     lift     lift_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_lift     lift     lift_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* eval, quench low and delay not yet high
xmn_eval_q   eval     quench_buf  vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_eval_d   eval     lift_b      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_eval_q   eval_mid quench_buf  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_eval_d   eval     lift_b      eval_mid  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* track, quench low and delay high
xmn_track_q  track    quench_buf  vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_track_d  track    delay_b     vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_track_q  track_mid quench_buf vdd        vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_track_d  track    delay_b     track_mid  vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_track_b  track_b  track       vss        vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_track_b  track_b  track       vdd        vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends rudq_det
