wradcount start-up: supply ramp, EN low and high, RANGE change, 100 pA, with the counter
.include ../spice/wrc_channel.spice
.param ileak=100p
XCH in ibias range en settle dout aout vdd 0 wrc_channel

* Supply ramp of 10 us through 1 Ohm
VDDS vdd_s 0 pwl(0 0 10u {vdd})
RDD  vdd_s vdd 1
VDDL vddl 0 pwl(0 0 10u {vdd})
IBS  ibias 0 100n
RBS  ibias 0 10G
CSEN in 0 20f
ILEAK in 0 {ileak}
XDBUF dout 0 0 vddl vddl dbuf sky130_fd_sc_hd__buf_2
CDBUF dbuf 0 5f

* EN follows the supply, falls at 141 us and rises at 171 us; RANGE rises at 301 us
VEN  en_s 0 pwl(0 0 10u {vdd} 141u {vdd} 141.001u 0 171u 0 171.001u {vdd})
REN  en_s en 1k
VRG  rg_s 0 pwl(0 0 301u 0 301.001u {vdd})
RRG  rg_s range 1k

* Clock, reset release at 12 us, CLEAR after each read at 140, 300 and 340 us, each
* about 20 us after its blanking has ended
VCLK clk_s 0 pulse(0 {vdd} 12.5n 0.5n 0.5n 12n 25n)
RCLK clk_s clk 1k
VRSN rn_s 0 pwl(0 0 12u 0 12.001u {vdd})
RRSN rn_s rst_n 1k
VCL  cl_s 0 pwl(0 0 140.5u 0 140.501u {vdd} 140.6u {vdd} 140.601u 0 300.5u 0 300.501u {vdd} 300.6u {vdd} 300.601u 0)
RCL  cl_s clear 1k
CCLK clk 0 5f
CRSN rst_n 0 5f
CCLR clear 0 5f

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

.control
set num_threads=1
* ngspice lowers trtol to 1 whenever a deck holds an XSPICE device. We set it
* back to its own default of 7, the tolerance of every bench without the counter.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save hit dbuf settle xch.din xch.vref_d
* Steps of at most 5 ns, below the counter's delay
tran 1n 341u 0 5n
wrdata startup.txt hit dbuf settle xch.din xch.vref_d
.endc
.end
