Rudquench ctrl_cosim: breakpoint search through d_cosim
* ============================================================================
* ctrl_cosim.sp   rudq_ctrl search co-simulated against bench onset
* ============================================================================

.include $RUDQ_CORNER/corner.spice

.option noinit
.param supply = {corner_vdd}
.param onset_code = 40

* ============================================================================
* Supply and bench stimuli
* ============================================================================

vvdd  vdd  0  {supply}
vvss  vss  0  0

* quench falls at 280 ns, clk_ctrl rises 20 ns later
vquench   quench    vss  pulse(0 {supply} 100n 1n 1n 179n 600n)
vclk      clk_ctrl  vss  pulse(0 {supply} 300n 1n 1n 399n 600n)

vrst      rst_n     vss  pwl(0 {supply} 20n {supply} 21n 0 100n 0 101n {supply})
vpd       pd        vss  0

* start rises between two clk_ctrl edges and stays high through done
vstart    start     vss  pwl(0 0 1.0u 0 1.001u {supply})

* ============================================================================
* Bench onset model
* ============================================================================

* The trial code is decoded from the bridge outputs and sampled at quench
* falling, so onset reports the on-time that has just ended.
btrial  trial_high  vss  v = ((v(code5)*32 + v(code4)*16 + v(code3)*8
+                            + v(code2)*4 + v(code1)*2 + v(code0)) / {supply}
+                            > {onset_code} + 0.5) ? {supply} : 0

.model bench_adc adc_bridge (in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p)
.model bench_dac dac_bridge (out_low=0 out_high={supply} t_rise=100p t_fall=100p)
.model bench_inv d_inverter (rise_delay=10p fall_delay=10p)
.model bench_dff d_dff (clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)

aquench  [quench trial_high]  [quench_d trial_d]  bench_adc
ainv     quench_d  sample_d  bench_inv
adff     trial_d  sample_d  zero_d  zero_d  onset_d  onset_bar_d  bench_dff
azero    [vss]  [zero_d]  bench_adc
aonset   [onset_d]  [onset]  bench_dac

* ============================================================================
* Control logic
* ============================================================================

.model ctrl_adc adc_bridge (in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p)
.model ctrl_dac dac_bridge (out_low=0 out_high={supply} t_rise=100p t_fall=100p)

* The library path is relative to the repository root, which must be the
* working directory. rtl/build.sh writes it there by default.
.model ctrl_model d_cosim (simulation="build/rtl/rudq_ctrl_cosim.so" delay=100p)

ain   [clk_ctrl rst_n start pd onset]  [clk_d rst_d start_d pd_d onset_dd]  ctrl_adc
actrl [clk_d rst_d start_d pd_d onset_dd]
+     [range_err_d done_d hold_d code5_d code4_d code3_d code2_d code1_d code0_d]
+     ctrl_model
aout  [range_err_d done_d hold_d code5_d code4_d code3_d code2_d code1_d code0_d]
+     [range_err done hold code5 code4 code3 code2 code1 code0]  ctrl_dac

* ============================================================================
* Output loads
* ============================================================================

.subckt load_inverter in vdd vss
* minimum input inverter of a receiving block
xmn  out  in  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp  out  in  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

xload_err   range_err  vdd  vss  load_inverter
xload_done  done       vdd  vss  load_inverter
xload_hold  hold       vdd  vss  load_inverter
xload_c5    code5      vdd  vss  load_inverter
xload_c4    code4      vdd  vss  load_inverter
xload_c3    code3      vdd  vss  load_inverter
xload_c2    code2      vdd  vss  load_inverter
xload_c1    code1      vdd  vss  load_inverter
xload_c0    code0      vdd  vss  load_inverter

* ============================================================================
* Analysis and figures
* ============================================================================

.control
set num_threads=1
save clk_ctrl start onset hold done range_err code5 code4 code3 code2 code1 code0
tran 1n 7u

let failed = 0
let half = 0.9
let codeval = (v(code5) gt half)*32 + (v(code4) gt half)*16 + (v(code3) gt half)*8
+           + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
let final_index = length(codeval) - 1
let code_final = codeval[final_index]
let done_final = v(done)[final_index] gt half
let range_err_final = v(range_err)[final_index] gt half

* last change of the code
let code_moving = abs(codeval - code_final) gt 0.5
let start_time = -1
let last_change = -1
meas tran start_time when v(start)=0.9 rise=1
if start_time < 0
  let failed = failed + 1
end
meas tran last_change when code_moving=0.5 fall=last
if last_change < 0
  let failed = failed + 1
end

* clk_ctrl edges from start to last change, bounded count
let search_edges = 0
let edge = 1
while edge le 12
  let edge_time = -1
  meas tran edge_time when v(clk_ctrl)=0.9 rise=$&edge
  if edge_time > start_time
    if edge_time le last_change
      let search_edges = search_edges + 1
    end
  end
  let edge = edge + 1
end

echo
echo "code_final = $&code_final"
echo "done = $&done_final"
echo "range_err = $&range_err_final"
echo "search_edges = $&search_edges"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc

.end
