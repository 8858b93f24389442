Rudquench det_mismatch: onset threshold over 20 mismatch seeds
* ============================================================================
* det_mismatch.sp   rudq_det threshold spread under mismatch
* ============================================================================

.include $RUDQ_CORNER/corner_mm.spice
.include spice/rudq_det.sp

.option noinit

.param supply = {corner_vdd}
.param freq   = 2.44g
.param amp    = 0

* ============================================================================
* Supply, quench and bias
* ============================================================================

vvdd     vdd    0  {supply}
vvss     vss    0  0
vbench   bench  0  {supply}

* one on-time from 20 ns to 200 ns, decided at the falling edge
vquench  quench_src  vss  pulse(0 {supply} 20n 1n 1n 179n 600n)
rquench  quench_src  quench  50

iref     bench  ref_bias  10u
xmn_ref  ref_bias  ref_bias  vss  vss  sky130_fd_pr__nfet_01v8  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_out  ib_det    ref_bias  vss  vss  sky130_fd_pr__nfet_01v8  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Tank drive
* ============================================================================

* The operating point leaves the reference tracking the idle peak, so the
* first on-time already stands for a settled off-time.
benv     env    0  v = (time < 20n) ? 0 :
+                      (time < 120n) ? (time - 20n) / 100n :
+                      (time < 201n) ? 1 : exp(-(time - 201n) / 1.5n)

btank_p  tank_p  0  v = {supply} + 0.5 * {amp} * v(env) * sin(2 * pi * {freq} * time)
btank_n  tank_n  0  v = {supply} - 0.5 * {amp} * v(env) * sin(2 * pi * {freq} * time)

* ============================================================================
* Device under test
* ============================================================================

xdet  tank_p tank_n vdd quench ib_det onset clk_ctrl vdd vss  rudq_det

* ============================================================================
* Seed loop and bisection
* ============================================================================

.control
set num_threads=1
save quench onset xdet.out_a xdet.out_b

* Loop state lives in the const plot, created before the first run.
let failed = 0
let false_flags = 0
let threshold_min = 1e3
let threshold_max = 0
let amp_floor = 0.02
let amp_ceiling = 0.34
let step_count = 6
let amp_low = 0
let amp_high = 0
let amp_try = 0
let step = 0
let threshold_mv = 0
let decided = 0
let decision = 0

* Every reparse draws again from the generator, so the seed is set before
* each alterparam to keep one chip through the search.
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20

  let amp_low = amp_floor
  let amp_high = amp_ceiling
  let step = -1
  while step le step_count
    if step eq -1
      let amp_try = 0
    else
      if step eq 0
        let amp_try = amp_ceiling
      else
        let amp_try = (amp_low + amp_high) / 2
      end
    end
    setseed $seed
    alterparam amp = $&amp_try
    reset
    tran 50p 215n 0 60p

    * the comparator must resolve, then read the latched flag
    let decided = -1
    let decision = -1
    let outputs = v(xdet.out_a) + v(xdet.out_b)
    meas tran decided when outputs=2.7 fall=1 from=199n
    meas tran decision find v(onset) at=212n
    if decided < 0
      let failed = failed + 1
    end
    if decision < -0.5
      let failed = failed + 1
    end

    if step eq -1
      if decision > 0.9
        let false_flags = false_flags + 1
      end
    end
    if step eq 0
      if decision < 0.9
        echo "seed $seed no onset at the top of the range"
        let failed = failed + 1
      end
    end
    if step > 0
      if decision > 0.9
        let amp_high = amp_try
      else
        let amp_low = amp_try
      end
    end
    destroy all
    let step = step + 1
  end

  let threshold_mv = (amp_low + amp_high) / 2 * 1000
  echo "seed $seed threshold_mv = $&threshold_mv"
  if threshold_mv < threshold_min
    let threshold_min = threshold_mv
  end
  if threshold_mv > threshold_max
    let threshold_max = threshold_mv
  end
end

echo
echo "threshold_min_mv = $&threshold_min"
echo "threshold_max_mv = $&threshold_max"
echo "false_flags = $&false_flags"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc

.end
