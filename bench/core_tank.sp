Rudquench core and coil, frequency, port power and onset
* ============================================================================
* core_tank.sp   core and coil, frequency, power, onset
* ============================================================================

* ============================================================================
* Circuit
* ============================================================================
.include $RUDQ_CORNER/corner.spice
.include spice/rudq_coil.sp
.include spice/rudq_core.sp

.param supply = {corner_vdd}
.param iref   = 500u
.param code4 = 0 code3 = 0 code2 = 0 code1 = 0 code0 = 0

vdd       vdd    0      {supply}
vtail     vdd    ctap   0
xcoil     tank_p tank_n ctap rudq_coil
xcore     tank_p tank_n ant_p ant_n vtg bank4 bank3 bank2 bank1 bank0 vdd 0 rudq_core

* detector load and antenna
cdet_p    tank_p 0      20f
cdet_n    tank_n 0      20f
rant_p    ant_p  0      50
rant_n    ant_n  0      50

* reference into the core's own two mirror input units
iref      vdd    vtg    {iref}

* bank bits
* The bits are static levels set before each operating point. A bit turned
* off needs about 130 ns to re-bias its switch nodes, which would spoil a
* 0.15 us read if the code stepped inside the transient.
vbank4    bank4  0      {supply*code4}
vbank3    bank3  0      {supply*code3}
vbank2    bank2  0      {supply*code2}
vbank1    bank1  0      {supply*code1}
vbank0    bank0  0      {supply*code0}

* differential test current for the small-signal tank admittance
iprobe    tank_p tank_n dc 0 ac 1

* start-up kick
.ic v(tank_p)={supply+0.02} v(tank_n)={supply-0.02}

.control
set num_threads=1
set failures = 0
save v(tank_p) v(tank_n) v(ant_p) v(ant_n) v(xcore.tail) i(vtail)

* ============================================================================
* Tail calibration
* ============================================================================
* The tail runs at a lower Vds than the diodes, so the mirror gives about 23x
* instead of 24x. The reference is trimmed here to put 12 mA in the tail.
* Results are kept in control variables because vectors die with their plot.
op
let iref_12ma = 500u * 12m / i(vtail)
set iref12 = "$&iref_12ma"
alterparam iref = $iref12
reset
op
let iref_ua = $iref12 * 1e6
let tail_ma = i(vtail) * 1000
echo "iref_12ma_ua = $&iref_ua"
let tail_vds = v(xcore.tail)
echo "tail_op_ma = $&tail_ma"
echo "tail_vds_op_v = $&tail_vds"

* ============================================================================
* Free-running frequency and port power
* ============================================================================
* The period is read over 80 cycles from 105 ns, which ends before 150 ns
* down to 2.1 GHz.
foreach code 0 15 16 31
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  alterparam code4 = $&bit4
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  tran 20p 150n 0 20p
  let vtank = v(tank_p) - v(tank_n)
  let vport = v(ant_p) - v(ant_n)
  let period80 = 0
  meas tran period80 trig vtank val=0 rise=1 td=105n targ vtank val=0 rise=81 td=105n
  meas tran port_max max vport from=110n to=150n
  meas tran port_min min vport from=110n to=150n
  meas tran tank_max max vtank from=110n to=150n
  meas tran tail_avg avg i(vtail) from=110n to=150n
  meas tran tail_vds_min min v(xcore.tail) from=110n to=150n
  if period80 > 0
    let f_ghz = 80 / period80 / 1e9
  else
    let f_ghz = 0
    echo "error: no period at code $code"
    set failures = 1
  end
  let pout = 10 * log10(((port_max - port_min) / 2)^2 / 200 / 1m)
  let tail_ma = tail_avg * 1000
  set f_code{$code} = "$&f_ghz"
  set p_code{$code} = "$&pout"
  echo "f_code{$code}_ghz = $&f_ghz"
  echo "pout_code{$code}_dbm = $&pout"
  echo "vtank_code{$code}_v = $&tank_max"
  echo "tail_code{$code}_ma = $&tail_ma"
  echo "tail_vds_min_code{$code}_v = $&tail_vds_min"
end

let span_pct = 100 * ($f_code0 - $f_code31) / ($f_code0 + $f_code31)
let lsb_mid_mhz = 1000 * ($f_code15 - $f_code16)
echo "span_pct = $&span_pct"
echo "lsb_mid_mhz = $&lsb_mid_mhz"

* ============================================================================
* Port power at the code nearest 2.440 GHz
* ============================================================================
* This and the rest run at the code nearest 2.440 GHz, placed from the reads
* at codes 15 and 16 with the bank taken as linear in 1/f^2. A resistor or
* capacitor corner moves that code well away from 15, and the tank loss and
* onset move with the frequency.
let code_near = 15 + floor((1 / 2.44^2 - 1 / $f_code15^2) / (1 / $f_code16^2 - 1 / $f_code15^2) + 0.5)
if code_near < 0
  let code_near = 0
end
if code_near > 31
  let code_near = 31
end
set near_code = "$&code_near"
let bit4 = floor($near_code / 16)
let bit3 = floor($near_code / 8) - 2 * floor($near_code / 16)
let bit2 = floor($near_code / 4) - 2 * floor($near_code / 8)
let bit1 = floor($near_code / 2) - 2 * floor($near_code / 4)
let bit0 = $near_code - 2 * floor($near_code / 2)
alterparam code4 = $&bit4
alterparam code3 = $&bit3
alterparam code2 = $&bit2
alterparam code1 = $&bit1
alterparam code0 = $&bit0
alterparam iref = $iref12
reset
tran 20p 150n 0 20p
let vtank = v(tank_p) - v(tank_n)
let vport = v(ant_p) - v(ant_n)
let period80 = 0
let port_max = 0
meas tran period80 trig vtank val=0 rise=1 td=105n targ vtank val=0 rise=81 td=105n
meas tran port_max max vport from=110n to=150n
meas tran port_min min vport from=110n to=150n
if (period80 = 0) | (port_max = 0)
  echo "error: no oscillation at code $near_code"
  set failures = 1
  let period80 = 1
end
let f_near = 80 / period80 / 1e9
let pout = 10 * log10(((port_max - port_min) / 2)^2 / 200 / 1m)
echo "near_code = $near_code"
echo "f_near_ghz = $&f_near"
echo "pout_12ma_dbm = $&pout"

* ============================================================================
* Port power at 9.3 mA
* ============================================================================

let iref_9ma = $iref12 * 9.3 / 12
alterparam iref = $&iref_9ma
reset
tran 20p 150n 0 20p
let vport = v(ant_p) - v(ant_n)
let port_max = 0
meas tran port_max max vport from=110n to=150n
meas tran port_min min vport from=110n to=150n
meas tran tail_avg avg i(vtail) from=110n to=150n
if port_max = 0
  echo "error: no port swing at 9.3 mA"
  set failures = 1
end
let pout = 10 * log10(((port_max - port_min) / 2)^2 / 200 / 1m)
let tail_ma = tail_avg * 1000
echo "pout_9p3ma_dbm = $&pout"
echo "tail_9p3ma_ma = $&tail_ma"

* ============================================================================
* Onset
* ============================================================================
* The net differential conductance is read where the small-signal tank
* admittance is real, at DC points from 0.75 mA to 7.0 mA of tail current,
* which holds onset from sf and ff at -40 C to ss at 85 C.
set onset = 0
set onset_gmid = 0
set g_last = 0
set i_last = 0
set gmid_last = 0
foreach tail_step 0.75 1.0 1.25 1.5 1.75 2.0 2.25 2.5 2.75 3.0 3.25 3.5 3.75 4.0 4.25 4.5 4.75 5.0 5.25 5.5 5.75 6.0 6.25 6.5 6.75 7.0
  let iref_step = $iref12 * $tail_step / 12
  alterparam iref = $&iref_step
  reset
  op
  let tail_now = i(vtail)
  let gmid_now = @m.xcore.xpair_p1.msky130_fd_pr__nfet_01v8[gm] / @m.xcore.xpair_p1.msky130_fd_pr__nfet_01v8[id]
  set i_now = "$&tail_now"
  set gmid = "$&gmid_now"
  ac lin 171 1.9g 3.6g
  let ytank = 1 / (v(tank_n) - v(tank_p))
  let yre = real(ytank)
  let yim = imag(ytank)
  let g_res = 1
  meas ac g_res find yre when yim=0
  if g_res = 1
    echo "error: no resonance at $tail_step mA"
    set failures = 1
  end
  let crossing = ($g_last gt 0) & (g_res le 0)
  if crossing
    let frac = $g_last / ($g_last - g_res)
    let onset_a = $i_last + frac * ($i_now - $i_last)
    let onset_gmid_now = $gmid_last + frac * ($gmid - $gmid_last)
    set onset = "$&onset_a"
    set onset_gmid = "$&onset_gmid_now"
  end
  set g_last = "$&g_res"
  set i_last = $i_now
  set gmid_last = $gmid
end
let onset_ma = $onset * 1000
let onset_gm_id = $onset_gmid
if onset_ma = 0
  echo "error: no onset between 0.75 mA and 7 mA"
  set failures = 1
end
echo "onset_ma = $&onset_ma"
echo "onset_gm_id = $&onset_gm_id"

* ============================================================================
* Non-MIM share of the tank capacitance
* ============================================================================
* The fixed and bank MIMs are scaled by 0.9 and the small-signal resonance is
* read again at the onset bias, which gives the part of the tank that does not
* scale. The antenna branch is then taken out of that part, computed as the
* parallel equivalent of Cc in series with 50 ohm against the 2.02 nH parallel
* equivalent of the coil.
let iref_onset = $iref12 * $onset / 12m
alterparam iref = $&iref_onset
foreach code 0 $near_code
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  alterparam code4 = $&bit4
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  ac lin 341 1.9g 3.6g
  let ytank = 1 / (v(tank_n) - v(tank_p))
  let yim = imag(ytank)
  let f_full = 0
  meas ac f_full when yim=0
  set f_full = "$&f_full"
  let c_couple = @c.xcore.xcouple_p.c1[capacitance]
  set c_couple = "$&c_couple"
  foreach mim xfixed_a xfixed_b xbank4_p xbank4_n xbank3_p xbank3_n xbank2_p xbank2_n xbank1_p xbank1_n xbank0_p xbank0_n
    let c_mim = @c.xcore.{$mim}.c1[capacitance] * 0.9 / @c.xcore.{$mim}.c1[m]
    alter @c.xcore.{$mim}.c1[capacitance] = $&c_mim
  end
  ac lin 341 1.9g 3.6g
  let ytank = 1 / (v(tank_n) - v(tank_p))
  let yim = imag(ytank)
  let f_scaled = 0
  meas ac f_scaled when yim=0
  if (f_scaled = 0) | ($f_full = 0)
    echo "error: no resonance for the share at code $code"
    set failures = 1
    let f_scaled = 1
    set f_full = 1
  end
  let omega = 2 * pi * $f_full
  let c_tank = 1 / (omega^2 * 2.02n)
  let c_antenna = $c_couple / (1 + (omega * $c_couple * 50)^2) / 2
  let c_fixed_share = 10 * (1 - ($f_full / f_scaled)^2)
  let share = 100 * (1 - c_fixed_share - c_antenna / c_tank)
  let c_tank_pf = c_tank * 1e12
  echo "c_tank_code{$code}_pf = $&c_tank_pf"
  echo "nonmim_share_code{$code}_pct = $&share"
end

echo "failures = $failures"
.endc
.end
