Rudquench det_threshold: onset threshold, delays and supply current
* ============================================================================
* det_threshold.sp   rudq_det threshold sweep and strobe timing
* ============================================================================

.include $RUDQ_CORNER/corner.spice
.include spice/rudq_det.sp

.option noinit

.param supply    = {corner_vdd}
.param freq      = 2.44g
.param period    = 600n
.param amp_first = 0.06
.param amp_step  = 0.025
.param amp_count = 8
.param amp_large = 0.78

* ============================================================================
* Supply, quench and bias
* ============================================================================

vvdd     vdd    0  {supply}
vvss     vss    0  0
vbench   bench  0  {supply}

* quench from 50 ohm, high from 100 ns to 280 ns of every period
vquench  quench_src  vss  pulse(0 {supply} 100n 1n 1n 179n {period})
rquench  quench_src  quench  50

* ib_det sink, bench nfet mirror from 10 uA
iref     bench  ref_bias  10u
xmn_ref  ref_bias  ref_bias  vss  vss  sky130_fd_pr__nfet_01v8  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_out  ib_det    ref_bias  vss  vss  sky130_fd_pr__nfet_01v8  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Tank drive
* ============================================================================

* Cycle 0 is idle, then amp_count amplitudes rising by amp_step, one large
* cycle near 0 dBm and a final idle cycle that must clear the flag.
bcycle   cycle  0  v = floor(time / {period})
bphase   phase  0  v = (time - {period} * floor(time / {period})) * 1e9
bamp     amp    0  v = (v(cycle) < 0.5) ? 0 :
+                      (v(cycle) < {amp_count} + 0.5) ? {amp_first} + (v(cycle) - 1) * {amp_step} :
+                      (v(cycle) < {amp_count} + 1.5) ? {amp_large} : 0

* envelope rises over 100 ns of the on-time, holds, then dies within a few ns
benv     env    0  v = (v(phase) < 100) ? 0 :
+                      (v(phase) < 200) ? (v(phase) - 100) / 100 :
+                      (v(phase) < 281) ? 1 :
+                      (v(phase) < 300) ? exp(-(v(phase) - 281) / 1.5) : 0

btank_p  tank_p  0  v = {supply} + 0.5 * v(amp) * v(env) * sin(2 * pi * {freq} * time)
btank_n  tank_n  0  v = {supply} - 0.5 * v(amp) * v(env) * sin(2 * pi * {freq} * time)

* ============================================================================
* Device under test
* ============================================================================

xdet  tank_p tank_n vdd quench ib_det onset clk_ctrl vdd vss  rudq_det

* ============================================================================
* Analysis and figures
* ============================================================================

.control
set num_threads=1
save quench onset clk_ctrl i(vvdd) i(btank_p) tank_p xdet.peak xdet.ref
let failed = 0

* coarse pass
let step_count = 8
let first_amp = 0.06
let amp_inc = 0.025
let pass = 1

* A 60 ps step cap resolves the 2.44 GHz drive and halves the run time
* against 25 ps with the same peak voltages.
while pass le 2
  if pass eq 1
    tran 50p 6.6u 0 60p
  else
    tran 50p 5.4u 0 60p
  end

  * first cycle whose decision is high, bounded by the sweep length
  let hit = 0
  let cycle_index = 1
  while cycle_index le step_count
    let read_time = 600e-9 * cycle_index + 560e-9
    let onset_read = -1
    meas tran onset_read find v(onset) at=$&read_time
    if onset_read < -0.5
      let failed = failed + 1
    end
    if hit eq 0
      if onset_read > 0.9
        let hit = cycle_index
      end
    end
    let cycle_index = cycle_index + 1
  end

  if hit eq 0
    echo "no onset found in the sweep"
    let failed = failed + 1
    let hit = step_count
  end
  let amp_high = first_amp + (hit - 1) * amp_inc
  let amp_low = amp_high - amp_inc

  * fine pass from one coarse step below the first hit
  if pass eq 1
    let first_amp = amp_low + 0.005
    let amp_inc = 0.005
    let step_count = 5
    alterparam amp_first = $&first_amp
    alterparam amp_step = $&amp_inc
    alterparam amp_count = $&step_count
    reset
  end
  let pass = pass + 1
end

* decision delay at the first high cycle of the fine pass
let window_start = 600e-9 * hit + 275e-9
let window_end = window_start + 300e-9
let quench_fall = -1
let onset_rise = -1
meas tran quench_fall when v(quench)=0.9 fall=1 from=$&window_start to=$&window_end
meas tran onset_rise when v(onset)=0.9 rise=1 from=$&window_start to=$&window_end
if onset_rise < 0
  let failed = failed + 1
end
let onset_delay_ns = (onset_rise - quench_fall) * 1e9

* clearing after the idle cycle that follows the large one
let window_start = 600e-9 * (step_count + 2) + 275e-9
let window_end = window_start + 300e-9
let clear_quench = -1
let onset_fall = -1
meas tran clear_quench when v(quench)=0.9 fall=1 from=$&window_start to=$&window_end
meas tran onset_fall when v(onset)=0.9 fall=1 from=$&window_start to=$&window_end
if onset_fall < 0
  let failed = failed + 1
end
let clear_delay_ns = (onset_fall - clear_quench) * 1e9

* peak decay after the large cycle, with ref joined once tracking resumes
let idle_level = -1
meas tran idle_level find v(xdet.peak) at=99n
if idle_level < 0
  let failed = failed + 1
end
let window_start = 600e-9 * (step_count + 1) + 275e-9
let window_end = window_start + 420e-9
let settle_level = idle_level + 0.002
let large_fall = -1
let settle_end = -1
meas tran large_fall when v(quench)=0.9 fall=1 from=$&window_start to=$&window_end
meas tran settle_end when v(xdet.peak)=$&settle_level fall=1 from=$&window_start to=$&window_end
if settle_end < 0
  let failed = failed + 1
end
let settle_ns = (settle_end - large_fall) * 1e9

* reference left over from the large cycle when the next on-time starts
let sample_time = 600e-9 * (step_count + 2) + 99e-9
let track_level = -1
meas tran track_level find v(xdet.ref) at=$&sample_time
if track_level < 0
  let failed = failed + 1
end
let track_residue_mv = (track_level - idle_level) * 1000

let onset_idle = -1
meas tran onset_idle find v(onset) at=5.35e-6

* flag after the idle first cycle
let onset_first_idle = -1
meas tran onset_first_idle find v(onset) at=560n
if onset_first_idle < -0.5
  let failed = failed + 1
end

* clk_ctrl after quench falling
let clk_quench = -1
let clk_rise = -1
meas tran clk_quench when v(quench)=0.9 fall=2
meas tran clk_rise when v(clk_ctrl)=0.9 rise=2
if clk_rise < 0
  let failed = failed + 1
end
let clk_delay_ns = (clk_rise - clk_quench) * 1e9

* idle supply current over the last period
let idd_avg = 0
meas tran idd_avg avg i(vvdd) from=4.8e-6 to=5.4e-6
let idd_ua = -idd_avg * 1e6

* tank load from the current in the large cycle
let window_start = 600e-9 * (step_count + 1) + 250e-9
let window_end = window_start + 20e-9
let tank_ipp = 0
let tank_vpp = 0
meas tran tank_ipp pp i(btank_p) from=$&window_start to=$&window_end
meas tran tank_vpp pp v(tank_p) from=$&window_start to=$&window_end
let tank_cap_ff = tank_ipp / (2 * pi * 2.44e9 * tank_vpp) * 1e15

let threshold_mv = (amp_low + amp_high) / 2 * 1000
let threshold_dbm = 10 * log10((0.58 * threshold_mv / 1000)^2 / 200 / 1e-3)

echo
echo "threshold_mv = $&threshold_mv"
echo "threshold_dbm = $&threshold_dbm"
echo "onset_delay_ns = $&onset_delay_ns"
echo "clear_delay_ns = $&clear_delay_ns"
echo "onset_first_idle = $&onset_first_idle"
echo "onset_after_idle = $&onset_idle"
echo "settle_ns = $&settle_ns"
echo "track_residue_mv = $&track_residue_mv"
echo "clk_delay_ns = $&clk_delay_ns"
echo "idd_ua = $&idd_ua"
echo "tank_cap_ff = $&tank_cap_ff"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc

.end
