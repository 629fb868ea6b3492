* wake_sequencer as routed by the stock flow, co-simulated through d_cosim and Verilator, with kit output buffers

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt wake_sequencer_cosim CLK PD bias_ok12 por12_n READY fast VDD12 VSS

* input thresholds, 70% rising and 30% falling
* A single adc_bridge gives X between its two thresholds, and the logic would take
* 0-X-1 on the clock as two rising edges. Each input is therefore held by an
* OR-AND loop that sets at 70% and clears at 30%, so the logic sees no X.
Aover70 [CLK PD bias_ok12 por12_n] [clk_over70 pd_over70 bias_ok_over70 por_n_over70] input_70
Aover30 [CLK PD bias_ok12 por12_n] [clk_over30 pd_over30 bias_ok_over30 por_n_over30] input_30
.model input_70 adc_bridge in_low={0.7*vdd12} in_high={0.7*vdd12} rise_delay=100p fall_delay=100p
.model input_30 adc_bridge in_low={0.3*vdd12} in_high={0.3*vdd12} rise_delay=100p fall_delay=100p

Aclk_hold [clk_over30 clk_d] clk_held schmitt_and
Aclk_set [clk_over70 clk_held] clk_d schmitt_or
Apd_hold [pd_over30 pd_d] pd_held schmitt_and
Apd_set [pd_over70 pd_held] pd_d schmitt_or
Abias_ok_hold [bias_ok_over30 bias_ok_d] bias_ok_held schmitt_and
Abias_ok_set [bias_ok_over70 bias_ok_held] bias_ok_d schmitt_or
Apor_n_hold [por_n_over30 por_n_d] por_n_held schmitt_and
Apor_n_set [por_n_over70 por_n_held] por_n_d schmitt_or
.model schmitt_and d_and rise_delay=10p fall_delay=10p
.model schmitt_or d_or rise_delay=10p fall_delay=10p

* routed gate-level netlist, as the functions of its cells, through wake_sequencer_pins,
* whose input vector is {clk, pd, bias_ok, por_n} and output vector {ready, fast}. A vector's
* first node is its most significant bit.
* ngspice lowers the case of the path and does not expand $ROOT there.
* signoff replaces $ROOT and links the compiled file into the run folder.
Asequencer [clk_d pd_d bias_ok_d por_n_d] [ready_d fast_d] sequencer_gates
.model sequencer_gates d_cosim simulation="$ROOT/build/cosim/wake_sequencer.so" delay=100p

* outputs through kit buffers
Aready [ready_d] [ready_drive] output_bridge
Afast [fast_d] [fast_drive] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd12} out_undef={0.5*vdd12} t_rise=200p t_fall=200p
Xready READY ready_drive VDD12 VSS sg13g2_buf_1
Xfast fast fast_drive VDD12 VSS sg13g2_buf_1

.ends
