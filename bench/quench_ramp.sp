Rudquench quench generator, breakpoint DAC and bias at the tail mirror

* ============================================================================
* quench_ramp.sp   tail current of the dual-slope quench
* ============================================================================

.include $RUDQ_CORNER/corner.spice
.include spice/rudq_bias.sp
.include spice/rudq_dac.sp
.include spice/rudq_quench.sp

.param vsup = {corner_vdd}
.param code = 32
.param hold = 0
.option method=gear

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32)}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
vdd      vdd      0        {vsup}
vss      vss      0        0
iiref    0        iref     10u
riref    0        iref     100meg
vpd      pd       0        0
vhold    hold     0        {hold*vsup}

* 180 ns high at the 50% points, first rising edge at 20 ns
vq       quench_s 0        pulse(0 {vsup} 20n 1n 1n 179n 600n)
rq       quench_s quench   50

vc5      code5    0        {b5*vsup}
vc4      code4    0        {b4*vsup}
vc3      code3    0        {b3*vsup}
vc2      code2    0        {b2*vsup}
vc1      code1    0        {b1*vsup}
vc0      code0    0        {b0*vsup}

* detector bias input stands at about 0.75 V
vdet     ib_det   0        0.75

* ----------------------------------------------------------------------------
* Blocks and tail load
* ----------------------------------------------------------------------------
xbias    iref pd ib_det ib_qp ib_qn ib_dac vdd vss                  rudq_bias
xdac     code5 code4 code3 code2 code1 code0 vbrk ib_dac ib_qp vdd vss rudq_dac
xq       quench hold vbrk vtg ib_qp ib_qn vdd vss                   rudq_quench

* core tail, 48 units with the drain held at 0.9 V, and the core's two
* mirror input units
xtail    tail_d vtg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=48
xdiode   vtg    vtg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
vtail    tail_d   0        0.9

.control
set num_threads=1
save v(xq.ramp) v(vbrk) i(vtail) i(vdd) v(vdd) v(xq.brk) v(xq.fast_on) v(xq.slow_on)
let nfail = 0
let bad = -999

* ----------------------------------------------------------------------------
* Two quench periods at code 32, hold low
* ----------------------------------------------------------------------------
tran 50p 1.22u 0 200p
let tail = -1e3*i(vtail)
let ton = 620.5n
let toff = 800.5n

* comparator trip and the end of the slow window
let t_cross = bad
meas tran t_cross when v(xq.ramp)=v(vbrk) cross=1 td=$&ton
let t_brk = bad
meas tran t_brk when v(xq.brk)=0.9 rise=1 td=$&ton
let t_sw = bad
meas tran t_sw when v(xq.fast_on)=0.9 fall=1 td=$&ton
let t_end = bad
meas tran t_end when v(xq.slow_on)=0.9 fall=1 td=$&ton
if t_cross = bad | t_brk = bad | t_sw = bad | t_end = bad
  let nfail = nfail + 1
end

* slow slope, least-squares line over the slow segment after the catch-up
let ts1 = t_sw + 10n
let ts2 = t_end - 2n
let tsm = 0.5*(ts1 + ts2)
let tsw = ts2 - ts1
let tail_t = (time - tsm)*tail
meas tran is_avg avg tail from=$&ts1 to=$&ts2
meas tran is_mom integ tail_t from=$&ts1 to=$&ts2
let slow = 12*is_mom/(tsw*tsw*tsw) * 1e-9
let break = is_avg - slow*(tsm - t_sw)*1e9

* fast slope over the last milliampere before the switch
meas tran i_sw find tail at=$&t_sw
let f_lo = i_sw - 1
let t_flo = bad
meas tran t_flo when tail=$&f_lo rise=1 td=$&ton
if t_flo = bad
  let nfail = nfail + 1
end
let fast = 1 / ((t_sw - t_flo) * 1e9)

* the same two slopes on the ramp itself
let tr1 = t_cross - 3n
let tr2 = t_cross - 0.5n
meas tran vr1 find v(xq.ramp) at=$&tr1
meas tran vr2 find v(xq.ramp) at=$&tr2
meas tran vs1 find v(xq.ramp) at=$&ts1
meas tran vs2 find v(xq.ramp) at=$&ts2
let ramp_ratio = ((vr2 - vr1)/(tr2 - tr1)) / ((vs2 - vs1)/(ts2 - ts1))

* clamp over the last 20 ns and the fast-again slope between 30% and 70%
let tc1 = toff - 20n
meas tran imax avg tail from=$&tc1 to=$&toff
meas tran iend find tail at=$&t_end
let lo = iend + 0.3*(imax - iend)
let hi = iend + 0.7*(imax - iend)
let t_lo = bad
meas tran t_lo when tail=$&lo rise=1 td=$&t_end
let t_hi = bad
meas tran t_hi when tail=$&hi rise=1 td=$&t_end
let i99 = 0.99*imax
let t_clamp = bad
meas tran t_clamp when tail=$&i99 rise=1 td=$&t_end
if t_lo = bad | t_hi = bad | t_clamp = bad
  let nfail = nfail + 1
end
let fast2 = (hi - lo) / ((t_hi - t_lo) * 1e9)

* off-time tail and supply over the second period
meas tran ioff avg tail from=1.0u to=1.2u
let pdd = -i(vdd)*v(vdd)
meas tran idd avg i(vdd) from=620n to=1220n
meas tran pavg avg pdd from=620n to=1220n

let cmp_delay = (t_brk - t_cross) * 1e9
let sw_delay = (t_sw - t_cross) * 1e9
let slow_ns = (t_end - t_sw) * 1e9
let clamp_ns = (toff - t_clamp) * 1e9
let slope_ratio = fast / slow
let overshoot = fast * sw_delay
let idd_ma = -1e3*idd
let power = 1e3*pavg
set brk_32 = "$&break"
echo "fast_ma_ns = $&fast"
echo "slow_ma_ns = $&slow"
echo "slope_ratio = $&slope_ratio"
echo "ramp_ratio = $&ramp_ratio"
echo "break_ma = $&break"
echo "end_ma = $&iend"
echo "slow_ns = $&slow_ns"
echo "fast2_ma_ns = $&fast2"
echo "i_max_ma = $&imax"
echo "clamp_ns = $&clamp_ns"
echo "cmp_delay_ns = $&cmp_delay"
echo "switch_delay_ns = $&sw_delay"
echo "overshoot_ma = $&overshoot"
echo "off_ma = $&ioff"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power"

* ----------------------------------------------------------------------------
* One period with hold high
* ----------------------------------------------------------------------------
alterparam hold = 1
reset
tran 50p 0.22u 0 200p
let tail = -1e3*i(vtail)
let ton = 20.5n
let toff = 200.5n
let t_sw = bad
meas tran t_sw when v(xq.fast_on)=0.9 fall=1 td=$&ton
if t_sw = bad
  let nfail = nfail + 1
end
let th1 = t_sw + 10n
let th2 = toff - 2n
meas tran ih1 find tail at=$&th1
meas tran ih2 find tail at=$&th2
meas tran slow_max max v(xq.slow_on) from=$&ton to=$&toff
let drift = ih2 - ih1
echo "hold_break_ma = $&ih1"
echo "hold_drift_ma = $&drift"
echo "hold_slow_on_max_v = $&slow_max"

* ----------------------------------------------------------------------------
* DAC end points in real breakpoint current
* ----------------------------------------------------------------------------
alterparam hold = 0
foreach dac_code 0 63
  alterparam code = $dac_code
  reset
  tran 50p 0.16u 0 200p
  let tail = -1e3*i(vtail)
  let ton = 20.5n
  let t_sw = bad
  meas tran t_sw when v(xq.fast_on)=0.9 fall=1 td=$&ton
  let t_end = bad
  meas tran t_end when v(xq.slow_on)=0.9 fall=1 td=$&ton
  if t_sw = bad | t_end = bad
    let nfail = nfail + 1
  end
  let ts1 = t_sw + 10n
  let ts2 = t_end - 2n
  let tsm = 0.5*(ts1 + ts2)
  let tsw = ts2 - ts1
  let tail_t = (time - tsm)*tail
  meas tran is_avg avg tail from=$&ts1 to=$&ts2
  meas tran is_mom integ tail_t from=$&ts1 to=$&ts2
  let slow = 12*is_mom/(tsw*tsw*tsw) * 1e-9
  let break = is_avg - slow*(tsm - t_sw)*1e9
  meas tran i_sw find tail at=$&t_sw
  * code 0 breaks near 1 mA, so its span starts at 5% of the switch current
  * there, which also keeps the measure from an empty interval
  let f_lo = i_sw - 1
  if f_lo < 0.05*i_sw
    let f_lo = 0.05*i_sw
  end
  let t_flo = bad
  meas tran t_flo when tail=$&f_lo rise=1 td=$&ton
  if t_flo = bad
    let nfail = nfail + 1
  end
  let fast = (i_sw - f_lo) / ((t_sw - t_flo) * 1e9)
  let ratio_code = fast / slow
  set brk_$dac_code = "$&break"
  set ratio_$dac_code = "$&ratio_code"
end
echo "break_code0_ma = $brk_0"
echo "break_code32_ma = $brk_32"
echo "break_code63_ma = $brk_63"
echo "slope_ratio_code63 = $ratio_63"
let lsb = 1e3*($brk_63 - $brk_0)/63
echo "dac_lsb_ua = $&lsb"

echo "failed_measures = $&nfail"
.endc
.end
