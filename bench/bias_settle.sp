Rudquench bias outputs settling after power-down

* ============================================================================
* bias_settle.sp   bias currents after a power-down pulse
* ============================================================================

.include $RUDQ_CORNER/corner.spice
.include spice/rudq_bias.sp
.include spice/rudq_dac.sp
.include spice/rudq_quench.sp

.param vsup = {corner_vdd}
.option method=gear

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
vdd      vdd      0        {vsup}
vss      vss      0        0
iiref    0        iref     10u
riref    0        iref     100meg

* pd high from 100 ns to 400 ns, 1 ns edges
vpd      pd       0        pwl(0 0 100n 0 101n {vsup} 400n {vsup} 401n 0)

vq       quench   0        0
vhold    hold     0        0
vc5      code5    0        {vsup}
vc4      code4    0        0
vc3      code3    0        0
vc2      code2    0        0
vc1      code1    0        0
vc0      code0    0        0

* ----------------------------------------------------------------------------
* Bias block and its loads
* ----------------------------------------------------------------------------
xbias    iref pd ib_det ib_qp ib_qn ib_dac vdd vss                  rudq_bias

* current meters in series with every output
vmdet    ib_det   det_in   0
vmqp     ib_qp    qp_in    0
vmqn     ib_qn    qn_in    0
vmdac    ib_dac   dac_in   0

* detector input stands at about 0.75 V
vdet     det_in   0        0.75
xdac     code5 code4 code3 code2 code1 code0 vbrk dac_in qp_in vdd vss rudq_dac
xq       quench hold vbrk vtg qp_in qn_in vdd vss                   rudq_quench
xtail    tail_d vtg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=48
xdiode   vtg    vtg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
vtail    tail_d   0        0.9

.control
set num_threads=1
save i(vmdet) i(vmqp) i(vmqn) i(vmdac) v(vbrk)
tran 0.1n 700n 0 0.5n
let nfail = 0
let bad = -999
let worst = 0
let t_rel = 400.5n

* ----------------------------------------------------------------------------
* Settling of each output to 1% after pd falls
* ----------------------------------------------------------------------------
foreach out det qp qn dac
  let cur = abs(i(vm$out))
  meas tran final avg cur from=650n to=700n
  let up = 1.01*final
  let dn = 0.99*final
  let t_dn = bad
  meas tran t_dn when cur=$&dn cross=last
  let t_up = bad
  meas tran t_up when cur=$&up cross=last
  if t_dn = bad | t_dn < t_rel
    let nfail = nfail + 1
  end
  let t_last = t_dn
  if t_up > t_dn
    let t_last = t_up
  end
  let settle = (t_last - t_rel)*1e9
  let final_ua = final*1e6
  if settle > worst
    let worst = settle
  end
  let ua_$out = final_ua
  let ns_$out = settle
end
echo "ib_det_ua = $&ua_det"
echo "ib_qp_ua = $&ua_qp"
echo "ib_qn_ua = $&ua_qn"
echo "ib_dac_ua = $&ua_dac"
echo "ib_det_settle_ns = $&ns_det"
echo "ib_qp_settle_ns = $&ns_qp"
echo "ib_qn_settle_ns = $&ns_qn"
echo "ib_dac_settle_ns = $&ns_dac"

* the current while pd is high
let i_off = abs(i(vmdet)) + abs(i(vmqp)) + abs(i(vmqn)) + abs(i(vmdac))
meas tran ipd max i_off from=150n to=390n
let ipd_na = 1e9*ipd
echo "pd_leak_na = $&ipd_na"
echo "settle_ns = $&worst"
echo "failed_measures = $&nfail"
.endc
.end
