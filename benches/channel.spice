* CLUNE capacitive pad channel

* electrodes in a row: A, data, B, clock, C
* pad_* are TX plates, rx_* the RX electrode nodes
.subckt channel pad_data pad_clk pad_a pad_b pad_c rx_data rx_clk rx_a rx_b rx_c

* vertical coupling, 25 x 25 um at 1 um oxide
cc_data pad_data rx_data {21f*cc_scale}
cc_clk  pad_clk  rx_clk  {21f*cc_scale}
cc_a    pad_a    rx_a    {21f*cc_scale}
cc_b    pad_b    rx_b    {21f*cc_scale}
cc_c    pad_c    rx_c    {21f*cc_scale}

* electrode and ESD load, TX side
ct_data pad_data 0 {56f*c_scale}
ct_clk  pad_clk  0 {56f*c_scale}
ct_a    pad_a    0 {56f*c_scale}
ct_b    pad_b    0 {56f*c_scale}
ct_c    pad_c    0 {56f*c_scale}

* electrode and ESD load, RX side
* The receivers add about 1 fF of their own (pulse bench), so 59 fF makes the 60 fF node load.
cr_data rx_data 0 {59f*c_scale}
cr_clk  rx_clk  0 {59f*c_scale}
cr_a    rx_a    0 {60f*c_scale}
cr_b    rx_b    0 {60f*c_scale}
cr_c    rx_c    0 {60f*c_scale}

* lateral coupling from each neighbouring plate
cl_ad pad_a rx_data {1.5f*c_scale}
cl_bd pad_b rx_data {1.5f*c_scale}
cl_bc pad_b rx_clk  {1.5f*c_scale}
cl_cc pad_c rx_clk  {1.5f*c_scale}

* aggressor RX electrodes have no receiver here, so a leak holds them at ground
ra rx_a 0 {10k*r_scale}
rb rx_b 0 {10k*r_scale}
rc rx_c 0 {10k*r_scale}
.ends channel
