* sequencer rtl through d_cosim, for the long whole-circuit transients

.subckt sequencer clk rst_n pd en_bias en_filter en_loop copy copy_late isolate preset ready release_n sleep vddd
+ vddd_core vss

* the rtl draws nothing from the switched supply; the resistor keeps that node defined
rcore vddd_core vss 1g

* the bridges are referenced to ground, so vss must be the bench's node 0. one threshold is
* used because an unknown between two thresholds reaches the rtl as x, and a clock edge
* through x counts as two rising edges.
abridge_in [clk rst_n pd] [clk_digital rst_n_digital pd_digital] logic_to_digital
.model logic_to_digital adc_bridge in_low={vddd/2} in_high={vddd/2}

asequencer [clk_digital rst_n_digital pd_digital]
+ [en_bias_digital en_filter_digital en_loop_digital copy_digital copy_late_digital isolate_digital preset_digital
+ ready_digital release_n_digital sleep_digital]
+ logic_sequencer
.model logic_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

abridge_out
+ [en_bias_digital en_filter_digital en_loop_digital copy_digital copy_late_digital isolate_digital preset_digital
+ ready_digital release_n_digital sleep_digital]
+ [en_bias en_filter en_loop copy copy_late isolate preset ready release_n sleep]
+ logic_to_analog
.model logic_to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=20n t_fall=20n

.ends sequencer
