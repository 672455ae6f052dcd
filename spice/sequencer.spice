.subckt sequencer vdd vss ph1 chop enable bias_en run cca_reset int_reset valid

* CLOCK STOP
* Once valid is high nothing in the sequencer changes until enable falls, which clears valid
* at once, so ph1 and chop are held low at the bridge from then on. This saves the clock's
* power and the event at every edge.
Xstop_ph1 ph1_run valid ph1 vdd vss sg13g2_nor2b_1 ; ph1 and not valid
Xstop_chop chop_run valid chop vdd vss sg13g2_nor2b_1 ; chop and not valid

* INPUT BRIDGES
Ain [ph1_run chop_run enable] [ph1_d chop_d enable_d] sequencer_in
* One threshold, so that no edge passes through the unknown state. Verilog
* counts 0 to x and x to 1 as two rising edges, which doubled the ph1 count.
.model sequencer_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

* RTL
* The first node of each list is the highest bit of its vector.
Arun [ph1_d chop_d enable_d] [bias_en_d run_d cca_reset_d int_reset_d valid_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* OUTPUT BRIDGES
Aout [bias_en_d run_d cca_reset_d int_reset_d valid_d] [bias_en_a run_a cca_reset_a int_reset_a valid_a] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* KIT BUFFERS
Xbias_en bias_en bias_en_a vdd vss sg13g2_buf_4
Xrun run run_a vdd vss sg13g2_buf_4
Xcca_reset cca_reset cca_reset_a vdd vss sg13g2_buf_4
Xint_reset int_reset int_reset_a vdd vss sg13g2_buf_4
Xvalid valid valid_a vdd vss sg13g2_buf_4

.ends sequencer
