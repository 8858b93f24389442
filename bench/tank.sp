Rudquench core with the coil model, free-running frequency at codes 0 and 31
* ============================================================================
* tank.sp   bank span of the core with the coil model
* ============================================================================

* ============================================================================
* Circuit
* ============================================================================
.param iref  = 524u
.param code4 = 0 code3 = 0 code2 = 0 code1 = 0 code0 = 0

vdd       vdd    0      {vdd}
vtail     vdd    ctap   0
xcoil     tank_p tank_n ctap rudq_coil
xcore     tank_p tank_n ant_p ant_n vtg bank4 bank3 bank2 bank1 bank0 vdd 0 rudq_core

* antenna port and detector load
rant_p    ant_p  0      50
rant_n    ant_n  0      50
cdet_p    tank_p 0      20f

* reference into the core's own two mirror input units
iref      vdd    vtg    {iref}

* bank bits through 1 kohm of source impedance
vbank4    src4   0      {vdd * code4}
vbank3    src3   0      {vdd * code3}
vbank2    src2   0      {vdd * code2}
vbank1    src1   0      {vdd * code1}
vbank0    src0   0      {vdd * code0}
rbank4    src4   bank4  1k
rbank3    src3   bank3  1k
rbank2    src2   bank2  1k
rbank1    src1   bank1  1k
rbank0    src0   bank0  1k

* start-up kick
.ic v(tank_p)={vdd + 0.02} v(tank_n)={vdd - 0.02}

.control
set num_threads=1
save v(tank_p) v(tank_n)

* ============================================================================
* Free-running frequency
* ============================================================================
* The step is held at h = 20 ps. Trapezoidal integration lengthens the period
* of a sine sampled at h, so the frequency read over 40 cycles (f_read) is
* corrected to f = tan(pi f_read h) / (pi h). The kicked tank settles within
* 5 ns, so the read starts at 10 ns.
let step = 20p
foreach code 0 31
  let bit = $code / 31
  alterparam code4 = $&bit
  alterparam code3 = $&bit
  alterparam code2 = $&bit
  alterparam code1 = $&bit
  alterparam code0 = $&bit
  reset
  tran 20p 32n 0 20p
  let vtank = v(tank_p) - v(tank_n)
  let period40 = 0
  meas tran period40 trig vtank val=0 rise=1 td=10n targ vtank val=0 rise=41 td=10n
  if period40 > 0
    let f_read = 40 / period40
    let f_ghz = tan(pi * f_read * step) / (pi * step) / 1e9
  else
    echo "error: no oscillation at code $code"
    quit 1
  end
  set f_code{$code} = "$&f_ghz"
end

let fmax_ghz = $f_code0
let fmin_ghz = $f_code31
let span_pct = 100 * (fmax_ghz - fmin_ghz) / (fmax_ghz + fmin_ghz)
echo "fmax_ghz = $&fmax_ghz"
echo "fmin_ghz = $&fmin_ghz"
echo "span_pct = $&span_pct"
.endc
.end
