* trim search logic, XSPICE model

* Pass state_file as an absolute path. d_state looks for a relative name beside the top deck, then in
* NGSPICE_INPUT_DIR, then in the current folder, never beside this file.
.subckt trim_search CLK BEATS TRIM0 TRIM1 TRIM2 TRIM3 LOAD DONE vdd=1.2 state_file="trim_search.state"

* Name no digital net like a port. ngspice ignores case, and a net named beats would join BEATS.

* Set every delay to 50 ps instead of XSPICE's 1 ns. A flop then switches 100 ps after its clock. With
* the defaults LOAD would rise about 5 ns after CLK, which is slow for 130 nm logic and needs a long period.
.param delay=50p

* convert the inputs
* adc_bridge tests in <= in_low before in >= in_high. BEATS at exactly 0 V reads as 0, any positive voltage as 1.
aclock [CLK] [clock] clock_bridge
abeats [BEATS] [better] beats_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={delay} fall_delay={delay})
.model beats_bridge adc_bridge(in_low=0 in_high=0 rise_delay={delay} fall_delay={delay})

* count codes on the falling edge
aclock_bar clock clock_bar inverter
acounter NULL clock_bar NULL [present0 present1 present2 present3 finished active first] counter
.model counter d_state(state_file={state_file} reset_state=0 clk_delay={delay})

* decide whether to take the code
atake [first better] take or2
aenable [active take] enable and2
ahold enable hold inverter

* keep the best code
anew0 [enable present0] new0 and2
anew1 [enable present1] new1 and2
anew2 [enable present2] new2 and2
anew3 [enable present3] new3 and2
aold0 [hold best0] old0 and2
aold1 [hold best1] old1 and2
aold2 [hold best2] old2 and2
aold3 [hold best3] old3 and2
anext0 [new0 old0] next0 or2
anext1 [new1 old1] next1 or2
anext2 [new2 old2] next2 or2
anext3 [new3 old3] next3 or2
abest0 next0 clock NULL NULL best0 NULL flop
abest1 next1 clock NULL NULL best1 NULL flop
abest2 next2 clock NULL NULL best2 NULL flop
abest3 next3 clock NULL NULL best3 NULL flop

* track the load register
* It sets on a rising edge and clears on the next falling edge, which one flop cannot do. It is kept as
* the difference of two parity flops, one for each edge, which leaves LOAD without a glitch at either edge.
atoggle [rise_parity enable] rise_next xor2
arise rise_next clock NULL NULL rise_parity NULL flop
afall rise_parity clock_bar NULL NULL fall_parity NULL flop
aload [rise_parity fall_parity] load_register xor2
aload_gate [load_register clock] load_gated and2

* select the present code during the search and the best one after it
atrim_best0 [finished best0] final0 and2
atrim_best1 [finished best1] final1 and2
atrim_best2 [finished best2] final2 and2
atrim_best3 [finished best3] final3 and2
atrim_present0 [active present0] running0 and2
atrim_present1 [active present1] running1 and2
atrim_present2 [active present2] running2 and2
atrim_present3 [active present3] running3 and2
atrim0 [final0 running0] selected0 or2
atrim1 [final1 running1] selected1 or2
atrim2 [final2 running2] selected2 or2
atrim3 [final3 running3] selected3 or2

* drive the outputs
aoutputs [selected0 selected1 selected2 selected3 load_gated finished] [TRIM0 TRIM1 TRIM2 TRIM3 LOAD DONE] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={delay} t_fall={delay})

.model inverter d_inverter(rise_delay={delay} fall_delay={delay})
.model and2 d_and(rise_delay={delay} fall_delay={delay})
.model or2 d_or(rise_delay={delay} fall_delay={delay})
.model xor2 d_xor(rise_delay={delay} fall_delay={delay})
.model flop d_dff(ic=0 clk_delay={delay} rise_delay={delay} fall_delay={delay})
.ends trim_search
