Rudquench breakpoint DAC transfer, linearity and settling

* ============================================================================
* dac_transfer.sp   static transfer and code-step settling of rudq_dac
* ============================================================================

.include $RUDQ_CORNER/corner.spice
.include spice/rudq_bias.sp
.include spice/rudq_dac.sp

* Mismatch samples replace the .lib line with the continuous models of the
* kit, MC_MM_SWITCH=1 and a fixed .option seed, whose draw reset keeps.

.param vsup = {corner_vdd}
.option method=gear

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------
* The operating points take code. The transient steps from code_from to
* code_to at 200 ns and back at 500 ns.
.param code      = 0
.param code_from = 31
.param code_to   = 32

.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32)}

.param f0 = {code_from - 2*floor(code_from/2)}
.param f1 = {floor(code_from/2) - 2*floor(code_from/4)}
.param f2 = {floor(code_from/4) - 2*floor(code_from/8)}
.param f3 = {floor(code_from/8) - 2*floor(code_from/16)}
.param f4 = {floor(code_from/16) - 2*floor(code_from/32)}
.param f5 = {floor(code_from/32)}

.param t0 = {code_to - 2*floor(code_to/2)}
.param t1 = {floor(code_to/2) - 2*floor(code_to/4)}
.param t2 = {floor(code_to/4) - 2*floor(code_to/8)}
.param t3 = {floor(code_to/8) - 2*floor(code_to/16)}
.param t4 = {floor(code_to/16) - 2*floor(code_to/32)}
.param t5 = {floor(code_to/32)}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
vdd      vdd      0        {vsup}
vss      vss      0        0
iiref    0        iref     10u
riref    0        iref     100meg
vpd      pd       0        0
vdet     ib_det   0        0.75

* 100 ps edges, as from the logic bridges
vc5      code5    0        dc {b5*vsup} pulse({f5*vsup} {t5*vsup} 200n 100p 100p 300n 1)
vc4      code4    0        dc {b4*vsup} pulse({f4*vsup} {t4*vsup} 200n 100p 100p 300n 1)
vc3      code3    0        dc {b3*vsup} pulse({f3*vsup} {t3*vsup} 200n 100p 100p 300n 1)
vc2      code2    0        dc {b2*vsup} pulse({f2*vsup} {t2*vsup} 200n 100p 100p 300n 1)
vc1      code1    0        dc {b1*vsup} pulse({f1*vsup} {t1*vsup} 200n 100p 100p 300n 1)
vc0      code0    0        dc {b0*vsup} pulse({f0*vsup} {t0*vsup} 200n 100p 100p 300n 1)

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias    iref pd ib_det ib_qp ib_qn ib_dac vdd vss                  rudq_bias
xdac     code5 code4 code3 code2 code1 code0 vbrk ib_dac ib_qp vdd vss rudq_dac

* quench bias lines, loaded as at the top
xmqpl1   ib_qp    ib_qp    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqpl2   ib_qp    ib_qp    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqpl3   ib_qp    ib_qp    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqpl4   ib_qp    ib_qp    vdd      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqnl    ib_qn    ib_qn    vss      vss  sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=10

* comparator gate and wiring on vbrk
cbrk     vbrk     vss      25f

.control
set num_threads=1
let nfail = 0
let bad = -999

* ----------------------------------------------------------------------------
* Static transfer
* ----------------------------------------------------------------------------
let irep = vector(64)
let vrep = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  op
  * replica current read at the device, because the dump current shares vss
  let const.irep[k] = @m.xdac.xmrep.msky130_fd_pr__nfet_01v8[id]
  let const.vrep[k] = v(vbrk)
  let k = k + 1
end
setplot const

* The replica current falls as the code rises, so the steps are taken as
* falls in replica current (rises in tail current).
let lsb = (irep[0] - irep[63])/63
let step = irep[0,62] - irep[1,63]
let dnl = step/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let step_min_lsb = vecmin(step)/lsb
let monotonic = 0
if vecmin(step) > 0
  let monotonic = 1
end
let ideal = irep[0] - lsb*vector(64)
let inl_max_lsb = vecmax(abs(irep - ideal))/lsb

* Tail at the trip is 48 x (280 uA clamp source less four replicas), without
* the comparator overshoot.
let irep0_ua = 1e6*irep[0]
let irep63_ua = 1e6*irep[63]
let lsb_ua = 1e6*lsb
let tail0_ma = 1e3*48*(280u - 4*irep[0])
let tail63_ma = 1e3*48*(280u - 4*irep[63])
let vbrk0 = vrep[0]
let vbrk32 = vrep[32]
let vbrk63 = vrep[63]
let vlsb = (vrep[0] - vrep[63])/63

echo "irep0_ua = $&irep0_ua"
echo "irep63_ua = $&irep63_ua"
echo "lsb_ua = $&lsb_ua"
echo "tail0_ma = $&tail0_ma"
echo "tail63_ma = $&tail63_ma"
echo "vbrk0 = $&vbrk0"
echo "vbrk32 = $&vbrk32"
echo "vbrk63 = $&vbrk63"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "monotonic = $&monotonic"

* ----------------------------------------------------------------------------
* Settling after a code step
* ----------------------------------------------------------------------------
* Settling is taken to half an LSB of vbrk, for the MSB step and full scale.
let half = 0.5*vlsb
let worst = 0
compose step_from values 31 0
compose step_to values 32 63
let n = 0
foreach label msb full
  let code_a = step_from[n]
  let code_b = step_to[n]
  alterparam code_from = $&code_a
  alterparam code_to = $&code_b
  reset
  tran 0.1n 800n 0 0.5n
  let v_a = const.vrep[code_a]
  let v_b = const.vrep[code_b]
  let err_up = abs(v(vbrk) - v_b)
  let err_dn = abs(v(vbrk) - v_a)
  let t_up = bad
  meas tran t_up when err_up=$&half cross=last from=200n to=499n
  let t_dn = bad
  meas tran t_dn when err_dn=$&half cross=last from=500n to=799n
  if t_up = bad | t_dn = bad
    let nfail = nfail + 1
  end
  let ns_up = (t_up - 200n)*1e9
  let ns_dn = (t_dn - 500.1n)*1e9
  echo "settle_{$label}_up_ns = $&ns_up"
  echo "settle_{$label}_down_ns = $&ns_dn"
  if ns_up > worst
    let worst = ns_up
  end
  if ns_dn > worst
    let worst = ns_dn
  end
  let n = n + 1
end
echo "settle_ns = $&worst"
echo "failed_measures = $&nfail"
.endc
.end
