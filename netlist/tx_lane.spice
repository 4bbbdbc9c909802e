* CLUNE transmitter lane

.subckt tx_lane clk4g rst d0 d1 d2 d3 d4 d5 d6 d7 pad_data pad_clk clk1g vdd_tree vdd_plate vss

* clock buffers and dividers
* Each divider drives its serializers through a clock buffer, because four serializer clock pins slow the bare divider edge past 100 ps.
xbuf4 clk4g clk4 clk4b vdd_tree vss clk_buffer
xdiv4 clk4 clk4b rst div2q div2qb vdd_tree vss div2
xbuf2 div2q clk2 clk2b vdd_tree vss clk_buffer
xdiv2 clk2 clk2b rst div1q div1qb vdd_tree vss div2
xbuf1 div1q clk1g clk1gb vdd_tree vss clk_buffer

* first level at 1 GHz
* The last cell interleaves its inputs, so the pairs here are (d0,d4) (d2,d6) (d1,d5) (d3,d7).
xs04 d0 d4 clk1g s04 vdd_tree vss ser2
xs26 d2 d6 clk1g s26 vdd_tree vss ser2
xs15 d1 d5 clk1g s15 vdd_tree vss ser2
xs37 d3 d7 clk1g s37 vdd_tree vss ser2

* second level at 2 GHz
xs0246 s04 s26 clk2 s0246 vdd_tree vss ser2
xs1357 s15 s37 clk2 s1357 vdd_tree vss ser2

* half-rate final stage and data driver
xsdata s0246 s1357 clk4 sdata vdd_tree vss ser2
xdrvdata sdata pad_data vdd_plate vss plate_driver

* forwarded clock through a replica of the data path
xsclk vdd_tree vss clk4 sclk vdd_tree vss ser2
xdrvclk sclk pad_clk vdd_plate vss plate_driver
.ends tx_lane
