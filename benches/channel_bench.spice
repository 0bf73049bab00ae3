* Channel, clock, reset and counter of the channel decks, which add their own events
.include ../spice/wrc_channel.spice
.param ileak=100p
.include pins.spice
XCH in ibias range en settle dout aout vdd 0 wrc_channel

VEN  en_s 0 {vdd}
REN  en_s en 1k

* 40 MHz clock and reset release, through 1 kOhm with 0.5 ns edges
VCLK clk_s 0 pulse(0 {vdd} 12.5n 0.5n 0.5n 12n 25n)
RCLK clk_s clk 1k
VRSN rn_s 0 pwl(0 0 500n 0 501n {vdd})
RRSN rn_s rst_n 1k
CCLK clk 0 5f
CRSN rst_n 0 5f
CCLR clear 0 5f

* Counter and hit latch on the buffered DOUT
* The counter's outputs follow its clock by 6 ns, more than the longest time
* step, so d_cosim never has to cut back a step that the counter has already
* run past. Icarus reports such a back-up as a time reversal.
AIN [clear range en rst_n dbuf clk] [clear_d range_d en_d rst_n_d dout_d clk_d] to_digital
ACNT [clear_d range_d en_d rst_n_d dout_d clk_d] [settle_d hit_d tot5_d tot4_d tot3_d tot2_d tot1_d tot0_d] counter
AOUTB [settle_d hit_d tot5_d tot4_d tot3_d tot2_d tot1_d tot0_d] [settle_l hit tot5 tot4 tot3 tot2 tot1 tot0] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wrc_tot_counter_cosim.vvp"] delay=6n
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=200p t_fall=200p

* SETTLE through a kit buffer on the channel's supply, so that it swings rail to rail
RSL   settle_l settle_b 1k
XSBUF settle_b 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2

* Stop time from the events; steps of at most 5 ns, below the counter's delay
.tran 1n {tstop} 0 5n
