* ==============================================================================
* cal_logic_cosim.spice  Calibration logic co-simulated through d_cosim
* ==============================================================================

.subckt cal_logic clk en cmp force fcode0 fcode1 fcode2 fcode3 b0 b1 b2 b3 sel trk
+ det_en busy vddl gnd

* The d_cosim port lists run from the most significant bit of the wrapper's
* vectors down.
Ain   [fcode3 fcode2 fcode1 fcode0 force cmp en clk]
+     [d_fcode3 d_fcode2 d_fcode1 d_fcode0 d_force d_cmp d_en d_clk]  logic_in
Alog  [d_fcode3 d_fcode2 d_fcode1 d_fcode0 d_force d_cmp d_en d_clk]
+     [d_busy d_det_en d_trk d_sel d_b3 d_b2 d_b1 d_b0] null  cal_search
Aout  [d_busy d_det_en d_trk d_sel d_b3 d_b2 d_b1 d_b0]
+     [busy det_en trk sel b3 b2 b1 b0]  logic_out

* The bridges' thresholds follow the 1.2 V supply, and the kit buffers behind
* the outputs give the real edges.
.model logic_in   adc_bridge in_low='0.4 * vddl' in_high='0.6 * vddl' rise_delay=20p fall_delay=20p
.model cal_search d_cosim    simulation="$ROOT/build/cosim/cal_search_cosim.so"
.model logic_out  dac_bridge out_low=0 out_high='vddl' t_rise=30p t_fall=30p input_load=1f

.ends cal_logic
