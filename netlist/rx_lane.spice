* CLUNE receive lane

* strobe delay line
* Fourteen stages keep each stage near 32 ps at ss and the top code, so its
* edges still finish inside the 125 ps half period.
.subckt strobe_line in s0 s1 s2 s3 s4 s5 s6 out vdd vss
xstage1  in     s0 s1 s2 s3 s4 s5 s6 line1  vdd vss delay_stage
xstage2  line1  s0 s1 s2 s3 s4 s5 s6 line2  vdd vss delay_stage
xstage3  line2  s0 s1 s2 s3 s4 s5 s6 line3  vdd vss delay_stage
xstage4  line3  s0 s1 s2 s3 s4 s5 s6 line4  vdd vss delay_stage
xstage5  line4  s0 s1 s2 s3 s4 s5 s6 line5  vdd vss delay_stage
xstage6  line5  s0 s1 s2 s3 s4 s5 s6 line6  vdd vss delay_stage
xstage7  line6  s0 s1 s2 s3 s4 s5 s6 line7  vdd vss delay_stage
xstage8  line7  s0 s1 s2 s3 s4 s5 s6 line8  vdd vss delay_stage
xstage9  line8  s0 s1 s2 s3 s4 s5 s6 line9  vdd vss delay_stage
xstage10 line9  s0 s1 s2 s3 s4 s5 s6 line10 vdd vss delay_stage
xstage11 line10 s0 s1 s2 s3 s4 s5 s6 line11 vdd vss delay_stage
xstage12 line11 s0 s1 s2 s3 s4 s5 s6 line12 vdd vss delay_stage
xstage13 line12 s0 s1 s2 s3 s4 s5 s6 line13 vdd vss delay_stage
xstage14 line13 s0 s1 s2 s3 s4 s5 s6 out    vdd vss delay_stage
.ends strobe_line

* sampling, retiming and 1:8 demux
* With b0 taken by the even sampler, the streams carry
*   even  b0 b2 b4 b6     odd   b1 b3 b5 b7
*   d2_0  b0 b4           d2_1  b1 b5
*   d2_2  b2 b6           d2_3  b3 b7
* and the word is w0..w7 = b0..b7. The divider phases after reset can shift
* the word by an even number of bits, which word alignment removes.
.subckt rx_back data_nrz data_nrzb clk_nrz s0 s1 s2 s3 s4 s5 s6 rst
+ w0 w1 w2 w3 w4 w5 w6 w7 clk1g vdd_latch vdd_strobe vdd_demux vss

* strobe and its complement
xline clk_nrz s0 s1 s2 s3 s4 s5 s6 strobe_delayed vdd_strobe vss strobe_line
xstrobe strobe_delayed strobe strobe_b vdd_strobe vss clk_buffer

* samplers on both strobe edges
xsample_even data_nrz data_nrzb strobe   even_outp even_outn vdd_latch vss strongarm
xsample_odd  data_nrz data_nrzb strobe_b odd_outp  odd_outn  vdd_latch vss strongarm
xhold_even even_outn even_outp even_q even_qb vdd_latch vss sr_latch
xhold_odd  odd_outn  odd_outp  odd    odd_qb  vdd_latch vss sr_latch

* retime the even stream to the strobe falling edge
xretime even_q strobe even vdd_latch vss latch_d

* word clocks
xdiv2g strobe strobe_b rst clk2g clk2g_b vdd_demux vss div2
xdiv1g clk2g  clk2g_b  rst clk1g clk1g_b vdd_demux vss div2

* first demux level at 2 GHz
xdemux_even even clk2g d2_0 d2_2 vdd_demux vss demux2
xdemux_odd  odd  clk2g d2_1 d2_3 vdd_demux vss demux2

* second demux level at 1 GHz
xdemux_w0 d2_0 clk1g w0 w4 vdd_demux vss demux2
xdemux_w1 d2_1 clk1g w1 w5 vdd_demux vss demux2
xdemux_w2 d2_2 clk1g w2 w6 vdd_demux vss demux2
xdemux_w3 d2_3 clk1g w3 w7 vdd_demux vss demux2
.ends rx_back

.subckt rx_lane rx_data rx_clk
+ tdr0 tdr1 tdr2 tdr3 tdr4 tdr5 tdf0 tdf1 tdf2 tdf3 tdf4 tdf5
+ tcr0 tcr1 tcr2 tcr3 tcr4 tcr5 tcf0 tcf1 tcf2 tcf3 tcf4 tcf5
+ s0 s1 s2 s3 s4 s5 s6 rst clr w0 w1 w2 w3 w4 w5 w6 w7 clk1g
+ overlap_data overlap_clk tog_data_rise tog_data_fall tog_clk_rise tog_clk_fall
+ vdd_det vdd_count vdd_latch vdd_strobe vdd_demux vss

* data electrode front end
xbias_data rx_data ibias_data vdd_det vss rx_bias
xrise_data rx_data tdr0 tdr1 tdr2 tdr3 tdr4 tdr5 ibias_data set_data vdd_det vss det_rise
xfall_data rx_data tdf0 tdf1 tdf2 tdf3 tdf4 tdf5 ibias_data reset_data vdd_det vss det_fall
xnrz_data set_data reset_data clr data_nrz data_nrzb overlap_data vdd_latch vss nrz_latch

* clock electrode front end
xbias_clk rx_clk ibias_clk vdd_det vss rx_bias
xrise_clk rx_clk tcr0 tcr1 tcr2 tcr3 tcr4 tcr5 ibias_clk set_clk vdd_det vss det_rise
xfall_clk rx_clk tcf0 tcf1 tcf2 tcf3 tcf4 tcf5 ibias_clk reset_clk vdd_det vss det_fall
xnrz_clk set_clk reset_clk clr clk_nrz clk_nrzb overlap_clk vdd_latch vss nrz_latch

* detector pulse toggles
* Each detector output gets a stretcher, a buffer and a divider, so the training counters see one change
* of state a pulse. A standard flop clocked straight from a 15 to 30 ps pulse is not credible, and the
* stretcher widens a pulse of about 10 ps to 75 to 85 ps at ss, which the divider takes. The
* stages load the detector outputs here as they will on silicon.
xtstr_data_rise set_data   tstr_data_rise vdd_count vss pulse_stretch
xtstr_data_fall reset_data tstr_data_fall vdd_count vss pulse_stretch
xtstr_clk_rise  set_clk    tstr_clk_rise  vdd_count vss pulse_stretch
xtstr_clk_fall  reset_clk  tstr_clk_fall  vdd_count vss pulse_stretch
xtbuf_data_rise tstr_data_rise tclk_data_rise tclkb_data_rise vdd_count vss clk_buffer
xtbuf_data_fall tstr_data_fall tclk_data_fall tclkb_data_fall vdd_count vss clk_buffer
xtbuf_clk_rise  tstr_clk_rise  tclk_clk_rise  tclkb_clk_rise  vdd_count vss clk_buffer
xtbuf_clk_fall  tstr_clk_fall  tclk_clk_fall  tclkb_clk_fall  vdd_count vss clk_buffer
xtdiv_data_rise tclk_data_rise tclkb_data_rise rst tog_data_rise tog_data_rise_b vdd_count vss div2
xtdiv_data_fall tclk_data_fall tclkb_data_fall rst tog_data_fall tog_data_fall_b vdd_count vss div2
xtdiv_clk_rise  tclk_clk_rise  tclkb_clk_rise  rst tog_clk_rise  tog_clk_rise_b  vdd_count vss div2
xtdiv_clk_fall  tclk_clk_fall  tclkb_clk_fall  rst tog_clk_fall  tog_clk_fall_b  vdd_count vss div2

* back end
xback data_nrz data_nrzb clk_nrz s0 s1 s2 s3 s4 s5 s6 rst
+ w0 w1 w2 w3 w4 w5 w6 w7 clk1g vdd_latch vdd_strobe vdd_demux vss rx_back
.ends rx_lane
