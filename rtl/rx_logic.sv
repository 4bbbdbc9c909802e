// CLUNE receive logic

module rx_logic (
  input  logic        ref_clk,
  input  logic        rx_clk,
  input  logic        rst_n,
  input  logic [7:0]  rx_byte,
  input  logic        tog_data_rise,
  input  logic        tog_data_fall,
  input  logic        tog_clk_rise,
  input  logic        tog_clk_fall,
  input  logic        overlap_data,
  input  logic        overlap_clk,
  input  logic [7:0]  bus_address,
  input  logic [15:0] bus_write_data,
  input  logic        bus_write,
  output logic [15:0] bus_read_data,
  output logic [5:0]  thr_data_rise,
  output logic [5:0]  thr_data_fall,
  output logic [5:0]  thr_clk_rise,
  output logic [5:0]  thr_clk_fall,
  output logic [6:0]  strobe,
  output logic        clr,
  output logic        fwd_reset,
  output logic [15:0] rx_word,
  output logic        rx_word_valid,
  output logic        trained,
  output logic        timed_out
);

  logic            ref_rst_n;
  logic            ref_rst_n_fwd;
  logic            rx_rst_n;
  logic            slip_toggle;
  logic            fifo_write;
  logic [15:0]     fifo_write_word;
  logic            fifo_valid;
  logic            fifo_fault;
  logic            lost;
  logic [15:0]     fifo_word;
  logic [4:0]      word_errors;
  logic            marker_seen;
  logic [3:0]      marker_position;
  logic [3:0][9:0] det_counts;
  logic [9:0]      rx_edges;
  logic            overlap_data_sync;
  logic            overlap_clk_sync;
  logic            alternation_clear_n;
  logic [3:0]      alternation;
  logic            alternation_data_sync;
  logic            alternation_clk_sync;
  logic [3:0][5:0] det_code;
  logic            start;
  logic            bist_start;
  logic            bist_done;
  logic [4:0]      bist_dwell;
  logic [5:0]      bist_first;
  logic [2:0]      bist_data_step;
  logic [3:0]      bist_strobe_step;
  logic            map_write;
  logic [7:0]      map_write_point;
  logic [3:0]      map_write_count;
  logic [7:0]      map_point;
  logic [3:0]      map_count;
  logic [5:0]      floor_codes;
  logic [4:0][6:0] override_code;
  logic [4:0]      override_enable;
  logic [3:0]      state;
  logic [3:0]      fail_step;
  logic [3:0]      fail_cause;
  logic [4:0]      fail_codes;
  logic [4:0][6:0] trained_code;
  logic [4:0][6:0] edge_low;
  logic [4:0][6:0] edge_high;
  logic [4:0]      edge_found;
  logic [3:0][9:0] last_counts;
  logic [9:0]      last_rx_edges;
  logic [8:0]      last_errors;
  logic [4:0]      last_words;
  logic [1:0]      last_overlap;
  logic [1:0]      last_alternation;
  logic [11:0]     word_count;

  // resets: the forwarded-clock side and the FIFO's reader also restart on the sequencer's request
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_out(ref_rst_n));
  reset_sync ref_fwd_reset (.clk(ref_clk), .rst_n(ref_rst_n && !fwd_reset), .rst_n_out(ref_rst_n_fwd));
  reset_sync rx_reset (.clk(rx_clk), .rst_n(rst_n && !fwd_reset), .rst_n_out(rx_rst_n));

  // forwarded-clock side
  rx_gearbox gearbox (
    .rx_clk(rx_clk), .rst_n(rx_rst_n), .rx_byte(rx_byte), .slip_toggle(slip_toggle),
    .write(fifo_write), .write_word(fifo_write_word)
  );

  rx_fifo fifo (
    .write_clk(rx_clk), .write_rst_n(rx_rst_n), .write(fifo_write), .write_word(fifo_write_word),
    .read_clk(ref_clk), .read_rst_n(ref_rst_n_fwd), .read_valid(fifo_valid), .read_word(fifo_word),
    .fault(fifo_fault)
  );

  // ref_clk side
  prbs_check prbs (
    .clk(ref_clk), .rst_n(ref_rst_n_fwd), .valid(fifo_valid), .word(fifo_word),
    .checked(rx_word_valid), .errors(word_errors), .checked_word(rx_word),
    .marker_seen(marker_seen), .marker_position(marker_position)
  );

  det_count count_data_rise (.toggle(tog_data_rise), .ref_clk(ref_clk), .rst_n(ref_rst_n), .count(det_counts[0]));
  det_count count_data_fall (.toggle(tog_data_fall), .ref_clk(ref_clk), .rst_n(ref_rst_n), .count(det_counts[1]));
  det_count count_clk_rise  (.toggle(tog_clk_rise),  .ref_clk(ref_clk), .rst_n(ref_rst_n), .count(det_counts[2]));
  det_count count_clk_fall  (.toggle(tog_clk_fall),  .ref_clk(ref_clk), .rst_n(ref_rst_n), .count(det_counts[3]));

  // Clear the alternation flags asynchronously with clr, because a toggle moves only while its
  // detector fires. Both terms are ref_clk flops and clr is low through reset, so the clear cannot glitch.
  assign alternation_clear_n = ref_rst_n && !clr;

  alternation_flag alternation_data_rise (
    .toggle(tog_data_rise), .partner(tog_data_fall), .rst_n(ref_rst_n), .clear_n(alternation_clear_n),
    .flag(alternation[0])
  );
  alternation_flag alternation_data_fall (
    .toggle(tog_data_fall), .partner(tog_data_rise), .rst_n(ref_rst_n), .clear_n(alternation_clear_n),
    .flag(alternation[1])
  );
  alternation_flag alternation_clk_rise (
    .toggle(tog_clk_rise), .partner(tog_clk_fall), .rst_n(ref_rst_n), .clear_n(alternation_clear_n),
    .flag(alternation[2])
  );
  alternation_flag alternation_clk_fall (
    .toggle(tog_clk_fall), .partner(tog_clk_rise), .rst_n(ref_rst_n), .clear_n(alternation_clear_n),
    .flag(alternation[3])
  );

  // bring each pair's flags into ref_clk; a flag only rises between clears
  sync_bits #(.WIDTH(2)) alternation_sync (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .in({alternation[0] || alternation[1], alternation[2] || alternation[3]}),
    .out({alternation_data_sync, alternation_clk_sync})
  );

  clock_detect clocks (
    .rx_clk(rx_clk), .ref_clk(ref_clk), .rst_n(ref_rst_n),
    .overlap_data(overlap_data), .overlap_clk(overlap_clk),
    .rx_edges(rx_edges), .overlap_data_sync(overlap_data_sync), .overlap_clk_sync(overlap_clk_sync)
  );

  train_seq sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n), .start(start), .bist_start(bist_start), .floor_codes(floor_codes),
    .bist_dwell(bist_dwell), .bist_first(bist_first), .bist_data_step(bist_data_step),
    .bist_strobe_step(bist_strobe_step), .override_code(override_code), .override_enable(override_enable),
    .det_counts(det_counts), .rx_edges(rx_edges),
    .overlap_data(overlap_data_sync), .overlap_clk(overlap_clk_sync),
    .alternation_data(alternation_data_sync), .alternation_clk(alternation_clk_sync),
    .checked(rx_word_valid), .errors(word_errors),
    .marker_seen(marker_seen), .marker_position(marker_position), .fifo_fault(fifo_fault),
    .det_code(det_code), .strobe_code(strobe), .clr(clr), .fwd_reset(fwd_reset),
    .slip_toggle(slip_toggle), .state(state), .trained(trained), .timed_out(timed_out), .lost(lost),
    .bist_done(bist_done), .map_write(map_write), .map_write_point(map_write_point),
    .map_write_count(map_write_count), .fail_step(fail_step), .fail_cause(fail_cause), .fail_codes(fail_codes),
    .trained_code(trained_code), .edge_low(edge_low), .edge_high(edge_high), .edge_found(edge_found),
    .last_counts(last_counts), .last_rx_edges(last_rx_edges), .last_errors(last_errors),
    .last_words(last_words), .last_overlap(last_overlap), .last_alternation(last_alternation),
    .word_count(word_count)
  );

  regs registers (
    .clk(ref_clk), .rst_n(ref_rst_n), .address(bus_address), .write_data(bus_write_data),
    .write(bus_write), .read_data(bus_read_data), .start(start), .bist_start(bist_start),
    .floor_codes(floor_codes), .bist_dwell(bist_dwell), .bist_first(bist_first),
    .bist_data_step(bist_data_step), .bist_strobe_step(bist_strobe_step),
    .map_point(map_point), .map_count(map_count),
    .override_code(override_code), .override_enable(override_enable),
    .state(state), .trained(trained), .timed_out(timed_out), .lost(lost), .bist_done(bist_done),
    .fail_step(fail_step),
    .fail_cause(fail_cause), .fail_codes(fail_codes), .trained_code(trained_code),
    .edge_low(edge_low), .edge_high(edge_high), .edge_found(edge_found),
    .last_counts(last_counts), .last_rx_edges(last_rx_edges), .last_errors(last_errors),
    .last_words(last_words), .last_overlap(last_overlap), .last_alternation(last_alternation),
    .word_count(word_count)
  );

  bist_map error_map (
    .clk(ref_clk), .write(map_write), .write_point(map_write_point),
    .write_count(map_write_count), .read_point(map_point), .read_count(map_count)
  );

  assign thr_data_rise = det_code[0];
  assign thr_data_fall = det_code[1];
  assign thr_clk_rise  = det_code[2];
  assign thr_clk_fall  = det_code[3];

endmodule
