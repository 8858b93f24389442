* ============================================================================
* rudq_coil.sp   lumped model of the off-core tank coil
* ============================================================================
* This is a behavioural model of a coil that sits outside the drawn core. The
* PDK has no inductor model, so ideal L, R and K elements are used here and
* nowhere else. Magic extracts no inductance, so the coil never appears in the
* layout of rudq_core.

.subckt rudq_coil tank_p tank_n ctap

* coupled halves (L_diff = 2 L (1 + k) = 2.0 nH)
l_half_p   tank_p   mid_p    0.6667n
l_half_n   mid_n    tank_n   0.6667n
k_halves   l_half_p l_half_n 0.5

* series loss, Q = 10 at 2.44 GHz (R_p about 307 ohm diff)
r_loss_p   mid_p    ctap     1.533
r_loss_n   ctap     mid_n    1.533

.ends rudq_coil
