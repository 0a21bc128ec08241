* trim search logic, XSPICE model

* Pass state_file as an absolute path. d_state looks for a relative name beside the top deck, then in
* NGSPICE_INPUT_DIR, then in the current folder, never beside this file.
.subckt trim_search CLK BEATS WORSE TRIM0 TRIM1 TRIM2 TRIM3 DONE vdd=1.2 state_file="trim_search.state"

* Name no digital net like a port. ngspice ignores case, and a net named beats would join BEATS.

* Set every delay to 50 ps instead of XSPICE's 1 ns, which is slow for 130 nm logic.
.param delay=50p

* convert the inputs
* adc_bridge tests in <= in_low before in >= in_high. BEATS and WORSE at exactly 0 V read as 0, any
* positive voltage as 1.
aclock [CLK] [clock] clock_bridge
adecide [BEATS WORSE] [lower higher] decision_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={delay} fall_delay={delay})
.model decision_bridge adc_bridge(in_low=0 in_high=0 rise_delay={delay} fall_delay={delay})

* step the search on the rising edge
* The table's first state is INIT, which holds the start code, and it is also the state of every
* operating point.
asearch [lower higher] clock NULL [code0 code1 code2 code3 finished] search
.model search d_state(state_file={state_file} reset_state=0 clk_delay={delay})

* drive the outputs
aoutputs [code0 code1 code2 code3 finished] [TRIM0 TRIM1 TRIM2 TRIM3 DONE] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={delay} t_fall={delay})
.ends trim_search
