* ============================================================================
* rudquench.sp   analog top of the Rudquench macro
* ============================================================================

.subckt rudquench vdd vss ant_p ant_n quench iref pd bank4 bank3 bank2 bank1 bank0
+ code5 code4 code3 code2 code1 code0 hold onset clk_ctrl

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
* coil model, centre tap on the supply
xcoil    tank_p tank_n vdd                                    rudq_coil
xcore    tank_p tank_n ant_p ant_n vtg bank4 bank3 bank2 bank1 bank0 vdd vss
+                                                             rudq_core

* ----------------------------------------------------------------------------
* Quench, breakpoint and detector
* ----------------------------------------------------------------------------
xquench  quench hold vbrk vtg ib_qp ib_qn vdd vss             rudq_quench
xdac     code5 code4 code3 code2 code1 code0 vbrk ib_dac ib_qp vdd vss
+                                                             rudq_dac
xdet     tank_p tank_n vdd quench ib_det onset clk_ctrl vdd vss
+                                                             rudq_det
xbias    iref pd ib_det ib_qp ib_qn ib_dac vdd vss            rudq_bias

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Lumped estimates of the routing between blocks, 0.1 fF/um of metal 2 to 4.
* The tank's wiring is in the extracted core.
cwire_vtg       vtg      vss   30f
cwire_vbrk      vbrk     vss   15f
cwire_ib_qp     ib_qp    vss   10f
cwire_ib_qn     ib_qn    vss   10f
cwire_ib_dac    ib_dac   vss   10f
cwire_ib_det    ib_det   vss   10f
cwire_quench    quench   vss   20f
cwire_onset     onset    vss    5f
cwire_clk_ctrl  clk_ctrl vss    5f

.ends rudquench
