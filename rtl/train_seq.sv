// Training sequencer

module train_seq (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            bist_start,
  input  logic [5:0]      floor_codes,
  input  logic [4:0]      bist_dwell,
  input  logic [5:0]      bist_first,
  input  logic [2:0]      bist_data_step,
  input  logic [3:0]      bist_strobe_step,
  input  logic [4:0][6:0] override_code,
  input  logic [4:0]      override_enable,
  input  logic [3:0][9:0] det_counts,
  input  logic [9:0]      rx_edges,
  input  logic            overlap_data,
  input  logic            overlap_clk,
  input  logic            alternation_data,
  input  logic            alternation_clk,
  input  logic            checked,
  input  logic [4:0]      errors,
  input  logic            marker_seen,
  input  logic [3:0]      marker_position,
  input  logic            fifo_fault,
  output logic [3:0][5:0] det_code,
  output logic [6:0]      strobe_code,
  output logic            clr,
  output logic            fwd_reset,
  output logic            slip_toggle,
  output logic [3:0]      state,
  output logic            trained,
  output logic            timed_out,
  output logic            lost,
  output logic            bist_done,
  output logic            map_write,
  output logic [7:0]      map_write_point,
  output logic [3:0]      map_write_count,
  output logic [3:0]      fail_step,
  output logic [3:0]      fail_cause,
  output logic [4:0]      fail_codes,
  output logic [4:0][6:0] trained_code,
  output logic [4:0][6:0] edge_low,
  output logic [4:0][6:0] edge_high,
  output logic [4:0]      edge_found,
  output logic [3:0][9:0] last_counts,
  output logic [9:0]      last_rx_edges,
  output logic [8:0]      last_errors,
  output logic [4:0]      last_words,
  output logic [1:0]      last_overlap,
  output logic [1:0]      last_alternation,
  output logic [11:0]     word_count
);

  // Step code 0 means no failing step.
  typedef enum logic [3:0] {
    RESET_FILL         = 4'd1,
    DET_COARSE         = 4'd2,
    DET_EDGES_RISE     = 4'd3,
    DET_EDGES_FALL     = 4'd4,
    FWD_RESET          = 4'd5,
    STROBE_COARSE      = 4'd6,
    STROBE_EDGES       = 4'd7,
    DATA_RECHECK       = 4'd8,
    STROBE_EDGES_AGAIN = 4'd9,
    ALIGN              = 4'd10,
    TRAINED            = 4'd11,
    TIMEOUT            = 4'd12,
    BIST_SWEEP         = 4'd13,
    BIST_RESTORE       = 4'd14
  } step_t;

  typedef enum logic [3:0] {
    CAUSE_NONE           = 4'd0,
    CAUSE_TIMER          = 4'd1,
    CAUSE_NO_COARSE_PASS = 4'd2,
    CAUSE_EDGE_MISSING   = 4'd3,
    CAUSE_UNDER_FLOOR    = 4'd4,
    CAUSE_NO_STROBE_RUN  = 4'd5,
    CAUSE_STROBE_EDGE    = 4'd6,
    CAUSE_RECHECK_FLOOR  = 4'd7,
    CAUSE_NO_MARKER      = 4'd8,
    CAUSE_ALIGN_ERRORS   = 4'd9,
    CAUSE_NO_PULSES      = 4'd10,
    CAUSE_CLOCK_LOST     = 4'd11,
    CAUSE_FIFO_FAULT     = 4'd12,
    CAUSE_CONFIRM        = 4'd13
  } cause_t;

  typedef enum logic [1:0] {LOWER, UPPER, FINISHED} side_t;

  typedef enum logic [1:0] {BOTH, RISE_ALONE, FALL_ALONE} recheck_t;

  typedef enum logic [2:0] {FIND, CONFIRM, SLIP, FLUSH, CHECK, HOLD} align_t;

  localparam int TIMEOUT_WORDS  = 2048;
  localparam int FILL_WORDS     = 4;
  localparam int FWD_HOLD       = 8;
  localparam int FWD_WORDS      = 16;
  localparam int COUNT          = 16;
  localparam int MARKER_WAIT    = 48;
  localparam int DET_STRIDE     = 4;
  localparam int COARSE_FIRST   = 1;
  localparam int COARSE_LAST    = 14;
  localparam int EDGE_STRIDE    = 4;
  localparam int STROBE_STRIDE  = 4;
  localparam int STROBE_CODES   = 32;
  localparam int EDGES_PER_WORD = 2;
  localparam int MONITOR_WORDS  = 16;
  localparam int MAP_SIDE       = 16;
  localparam int MAP_FULL       = 15;

  // The first coarse trial starts this many word clocks after a training start, so that its counts
  // see settled thresholds. After power-up the bias hold of rx_bias comes within 1 mV of its final
  // value in about 120 word clocks at ss by hand estimate, and more slowly when cold. The
  // forwarded-clock logic stays in reset until FILL_WORDS before the end of the wait.
  localparam int START_WAIT = 160;

  // A detector trial takes its first count 6 word clocks after the code is written, so with the
  // counter's synchroniser and register it counts pulses from 3 word clocks (15 time constants
  // of the load mirror) after the write. clr is high in word clocks 2 and 3.
  localparam int DET_LEAD = 6;

  // Words take up to 13 word clocks from the sampler to the checker's registered results, so data
  // trials and the flush after a slip wait 2 words more.
  localparam int DATA_LEAD   = 15;
  localparam int FLUSH_WORDS = DATA_LEAD;

  // Coarse strobe sweep: a code every 8 word clocks, of which the checker counts 4 words.
  localparam int SWEEP_SLOT  = 8;
  localparam int SWEEP_COUNT = 4;
  localparam int STROBE_CONFIRMS = 3;

  // edges of one direction in 256 bits: 61 to 67 in the training stream, 128 on the clock
  localparam int DATA_PULSES_LOW   = 61;
  localparam int DATA_PULSES_HIGH  = 67;
  localparam int CLOCK_PULSES_LOW  = 127;
  localparam int CLOCK_PULSES_HIGH = 129;

  // indices of the five codes
  localparam int DATA_RISE  = 0;
  localparam int DATA_FALL  = 1;
  localparam int CLOCK_RISE = 2;
  localparam int CLOCK_FALL = 3;
  localparam int STROBE     = 4;

  step_t           step;
  align_t          align_phase;
  side_t           side_a, side_b;
  recheck_t        recheck_mode;
  logic [3:0][5:0] det_target;
  logic [6:0]      strobe_target;
  logic [6:0]      strobe_goal;
  logic [11:0]     wait_time;
  logic [3:0]      index;
  logic [3:0][15:0] det_coarse;
  logic [3:0][15:0] det_count_fail;
  logic [31:0]     strobe_coarse;
  logic [3:0][5:0] det_low, det_high, det_centre;
  logic [3:0]      low_fail_known, high_fail_known;
  logic            pulses_seen;
  logic            coarse_done;
  logic            rescan;
  logic [1:0]      rescan_active;
  logic [1:0]      rescan_fall;
  logic [1:0]      rescan_passed;
  logic [1:0][3:0] rescan_index;
  logic [1:0][3:0] rescan_low;
  logic [1:0][15:0] ambiguous;
  logic [4:0]      strobe_run_low;
  logic [4:0]      strobe_run_high;
  logic            sweep_done;
  logic [1:0]      confirms;
  logic [8:0]      sweep_time;
  logic            recheck_upper;
  logic            recheck_moved;
  logic            confirm_passed;
  logic            confirm_retried;
  logic [3:0]      align_position;
  logic [3:0]      slips_left;
  logic [8:0]      align_errors;
  logic [3:0]      seen_position;
  logic [1:0]      seen_count;
  logic [3:0]      monitor_time;

  // longest-run scans of the coarse passes
  logic [3:0]      det_scan_done;
  logic [3:0]      det_run_found;
  logic [3:0][3:0] det_run_low, det_run_high;
  logic            strobe_scan_start;
  logic [31:0]     strobe_scan_passes;
  logic            strobe_scan_done;
  logic            strobe_run_found;
  logic [4:0]      strobe_found_low, strobe_found_high;

  // BIST point under test, rows in alternating direction
  logic [3:0]      bist_row;
  logic [3:0]      bist_column;
  logic            bist_down;
  logic            bist_launch;
  logic            bist_exit;
  logic [9:0]      bist_offset;
  logic [9:0]      bist_rise, bist_fall;
  logic [7:0]      bist_strobe;
  logic            bist_clipped;

  // trial engine state
  logic            trial_running;
  logic            trial_data;
  logic [4:0]      trial_time;
  logic [4:0]      lead;
  logic [4:0]      trial_words;
  logic [3:0][9:0] start_counts;
  logic [9:0]      start_edges;
  logic [8:0]      error_sum;
  logic [4:0]      word_sum;

  // searchers: slot a takes the data pair and the strobe, slot b the clock pair
  logic            detector_step;
  logic            falling;
  logic [1:0]      own_a, own_b;
  logic            load_a, load_b;
  logic            setup_up_a;
  logic [6:0]      setup_pass_a;
  logic [6:0]      setup_fail_a;
  logic            setup_known_a;
  logic            setup_soft_a;
  logic [6:0]      setup_first_a;
  logic            setup_first_valid_a;
  logic [2:0]      setup_step_a;
  logic            search_up_a, search_up_b;
  logic [6:0]      search_pass_a, search_pass_b;
  logic [6:0]      search_fail_a, search_fail_b;
  logic            search_known_a, search_known_b;
  logic            search_soft_a;
  logic [6:0]      search_first_a, search_first_b;
  logic            search_first_valid_a, search_first_valid_b;
  logic [2:0]      search_step_a;
  logic [6:0]      search_limit_a;
  logic            result_a, result_b;
  logic            result_pass_a, result_pass_b;
  logic [6:0]      probe_a, probe_b;
  logic            done_a, done_b;
  logic            found_a, found_b;
  logic [6:0]      edge_a, edge_b;

  // trial results, registered at the trial's last word and used by the steps one word clock later
  logic            trial_end;
  logic            trial_done;
  logic [3:0]      bound_passed;
  logic            data_passed, clock_passed, strobe_passed;
  logic [3:0][9:0] window_counts;
  logic [9:0]      window_edges;
  logic [8:0]      window_errors;
  logic [4:0]      window_words;
  logic [3:0]      in_bound;
  logic            edges_ok;
  logic            data_pass, clock_pass, strobe_pass;

  // code outputs, with the strobe lowered one code a word clock
  for (genvar i = 0; i < 4; i++) begin : detector_codes
    assign det_code[i]      = override_enable[i] ? override_code[i][5:0] : det_target[i];
    assign window_counts[i] = det_counts[i] - start_counts[i];
    assign in_bound[i]      = i >= CLOCK_RISE
                              ? window_counts[i] >= 10'(CLOCK_PULSES_LOW) && window_counts[i] <= 10'(CLOCK_PULSES_HIGH)
                              : window_counts[i] >= 10'(DATA_PULSES_LOW) && window_counts[i] <= 10'(DATA_PULSES_HIGH);
  end

  assign strobe_goal = override_enable[STROBE] ? override_code[STROBE] : strobe_target;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      strobe_code <= '0;
    else if (strobe_goal >= strobe_code)
      strobe_code <= strobe_goal;
    else
      strobe_code <= strobe_code - 1'b1;
  end

  function automatic logic counts_agree(logic [9:0] first, logic [9:0] second);
    return (first > second ? first - second : second - first) <= 10'd1;
  endfunction

  // pair rule: both counts in their bound and no more than one apart, no overlap, toggles alternating
  assign lead          = trial_data ? 5'(DATA_LEAD) : 5'(DET_LEAD);
  assign window_edges  = rx_edges - start_edges;
  assign window_errors = error_sum + (checked ? 9'(errors) : 9'd0);
  assign window_words  = word_sum + 5'(checked);
  assign trial_words   = step == BIST_SWEEP ? bist_dwell : 5'(COUNT);
  assign trial_end     = trial_running && trial_time == lead + trial_words - 5'd1;
  assign edges_ok      = window_edges >= 10'(EDGES_PER_WORD * COUNT - 1) && window_edges <= 10'(EDGES_PER_WORD * COUNT + 1);
  assign data_pass     = in_bound[DATA_RISE] && in_bound[DATA_FALL] && !overlap_data && !alternation_data
                         && counts_agree(window_counts[DATA_RISE], window_counts[DATA_FALL]);
  assign clock_pass    = in_bound[CLOCK_RISE] && in_bound[CLOCK_FALL] && !overlap_clk && !alternation_clk && edges_ok
                         && counts_agree(window_counts[CLOCK_RISE], window_counts[CLOCK_FALL]);
  assign strobe_pass   = window_errors == '0 && window_words == 5'(COUNT);

  // Scan each detector's 16 coarse flags once the coarse scan is complete. A scan copies its
  // flags at the start and reports 17 word clocks later (33 for the strobe's 32 flags).
  for (genvar k = 0; k < 4; k++) begin : detector_scans
    run_scan #(.WIDTH(16), .BOUNDED(1'b0)) scan (
      .clk(clk), .rst_n(rst_n), .start(coarse_done), .passes(det_coarse[k]),
      .done(det_scan_done[k]), .found(det_run_found[k]), .low(det_run_low[k]), .high(det_run_high[k])
    );
  end

  run_scan #(.WIDTH(32), .BOUNDED(1'b1)) strobe_scan (
    .clk(clk), .rst_n(rst_n), .start(strobe_scan_start), .passes(strobe_scan_passes),
    .done(strobe_scan_done), .found(strobe_run_found), .low(strobe_found_low), .high(strobe_found_high)
  );

  // detector searches take their start from the coarse run; strobe searches from registers
  assign detector_step = step == DET_EDGES_RISE || step == DET_EDGES_FALL;
  assign falling       = step == DET_EDGES_FALL;
  assign own_a         = falling ? 2'(DATA_FALL) : 2'(DATA_RISE);
  assign own_b         = falling ? 2'(CLOCK_FALL) : 2'(CLOCK_RISE);

  always_comb begin
    logic upper_a, upper_b;
    upper_a = side_a == UPPER;
    upper_b = side_b == UPPER;
    search_up_b          = upper_b;
    search_pass_b        = {1'b0, det_centre[own_b]};
    search_first_b       = {1'b0, upper_b ? det_high[own_b] : det_low[own_b]};
    search_first_valid_b = search_first_b != search_pass_b;
    search_fail_b        = upper_b ? search_first_b + 7'(EDGE_STRIDE) : search_first_b - 7'(EDGE_STRIDE);
    search_known_b       = upper_b ? high_fail_known[own_b] : low_fail_known[own_b];
    if (detector_step) begin
      search_up_a          = upper_a;
      search_pass_a        = {1'b0, det_centre[own_a]};
      search_first_a       = {1'b0, upper_a ? det_high[own_a] : det_low[own_a]};
      search_first_valid_a = search_first_a != search_pass_a;
      search_fail_a        = upper_a ? search_first_a + 7'(EDGE_STRIDE) : search_first_a - 7'(EDGE_STRIDE);
      search_known_a       = upper_a ? high_fail_known[own_a] : low_fail_known[own_a];
      search_soft_a        = 1'b0;
      search_step_a        = 3'(EDGE_STRIDE);
      search_limit_a       = 7'd63;
    end else begin
      search_up_a          = setup_up_a;
      search_pass_a        = setup_pass_a;
      search_first_a       = setup_first_a;
      search_first_valid_a = setup_first_valid_a;
      search_fail_a        = setup_fail_a;
      search_known_a       = setup_known_a;
      search_soft_a        = setup_soft_a;
      search_step_a        = setup_step_a;
      search_limit_a       = 7'd127;
    end
  end

  edge_search search_a (
    .clk(clk), .rst_n(rst_n), .load(load_a), .load_up(search_up_a), .load_pass(search_pass_a),
    .load_fail(search_fail_a), .load_fail_known(search_known_a), .load_soft(search_soft_a),
    .load_first(search_first_a),
    .load_first_valid(search_first_valid_a), .load_step(search_step_a), .limit(search_limit_a),
    .result(result_a), .result_pass(result_pass_a),
    .probe(probe_a), .done(done_a), .found(found_a), .edge_code(edge_a)
  );

  edge_search search_b (
    .clk(clk), .rst_n(rst_n), .load(load_b), .load_up(search_up_b), .load_pass(search_pass_b),
    .load_fail(search_fail_b), .load_fail_known(search_known_b), .load_soft(1'b0),
    .load_first(search_first_b),
    .load_first_valid(search_first_valid_b), .load_step(3'(EDGE_STRIDE)), .limit(7'd63),
    .result(result_b), .result_pass(result_pass_b),
    .probe(probe_b), .done(done_b), .found(found_b), .edge_code(edge_b)
  );

  // each slot reads its own pair, or the strobe result
  assign result_a      = trial_done && side_a != FINISHED && !load_a;
  assign result_b      = trial_done && side_b != FINISHED && !load_b;
  assign result_pass_a = (step == STROBE_EDGES || step == STROBE_EDGES_AGAIN) ? strobe_passed : data_passed;
  assign result_pass_b = clock_passed;

  assign state     = step;
  assign trained   = step == TRAINED;
  assign timed_out = step == TIMEOUT;

  // window bookkeeping of one detector
  function automatic logic window_ok(logic [6:0] low, logic [6:0] high, logic [5:0] floor_width);
    return high >= low && (high - low + 7'd1) >= 7'(floor_width);
  endfunction

  // codes of the BIST point; a point off the code range is not measured
  assign bist_offset  = 10'(signed'(bist_first)) + 10'(bist_row) * 10'(bist_data_step);
  assign bist_rise    = 10'(trained_code[DATA_RISE]) + bist_offset;
  assign bist_fall    = 10'(trained_code[DATA_FALL]) + bist_offset;
  assign bist_strobe  = 8'(bist_column) * 8'(bist_strobe_step);
  assign bist_clipped = bist_rise[9:6] != '0 || bist_fall[9:6] != '0 || bist_strobe[7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step                <= RESET_FILL;
      align_phase         <= FIND;
      side_a              <= FINISHED;
      side_b              <= FINISHED;
      recheck_mode        <= BOTH;
      det_target          <= '0;
      strobe_target       <= '0;
      wait_time           <= '0;
      index               <= '0;
      det_coarse          <= '0;
      det_count_fail      <= '0;
      strobe_coarse       <= '0;
      det_low             <= '0;
      det_high            <= '0;
      det_centre          <= '0;
      low_fail_known      <= '0;
      high_fail_known     <= '0;
      pulses_seen         <= 1'b0;
      coarse_done         <= 1'b0;
      rescan              <= 1'b0;
      rescan_active       <= '0;
      rescan_fall         <= '0;
      rescan_passed       <= '0;
      rescan_index        <= '0;
      rescan_low          <= '0;
      ambiguous           <= '0;
      strobe_run_low      <= '0;
      strobe_run_high     <= '0;
      sweep_done          <= 1'b0;
      confirms            <= '0;
      sweep_time          <= '0;
      recheck_upper       <= 1'b0;
      recheck_moved       <= 1'b0;
      confirm_passed      <= 1'b0;
      confirm_retried     <= 1'b0;
      align_position      <= '0;
      slips_left          <= '0;
      align_errors        <= '0;
      seen_position       <= '0;
      seen_count          <= '0;
      monitor_time        <= '0;
      bist_row            <= '0;
      bist_column         <= '0;
      bist_down           <= 1'b0;
      bist_launch         <= 1'b0;
      bist_exit           <= 1'b0;
      bist_done           <= 1'b0;
      map_write           <= 1'b0;
      map_write_point     <= '0;
      map_write_count     <= '0;
      trial_running       <= 1'b0;
      trial_data          <= 1'b0;
      trial_time          <= '0;
      trial_done          <= 1'b0;
      bound_passed        <= '0;
      data_passed         <= 1'b0;
      clock_passed        <= 1'b0;
      strobe_passed       <= 1'b0;
      strobe_scan_start   <= 1'b0;
      strobe_scan_passes  <= '0;
      start_counts        <= '0;
      start_edges         <= '0;
      error_sum           <= '0;
      word_sum            <= '0;
      load_a              <= 1'b0;
      load_b              <= 1'b0;
      setup_up_a          <= 1'b0;
      setup_pass_a        <= '0;
      setup_fail_a        <= '0;
      setup_known_a       <= 1'b0;
      setup_soft_a        <= 1'b0;
      setup_first_a       <= '0;
      setup_first_valid_a <= 1'b0;
      setup_step_a        <= 3'd1;
      clr                 <= 1'b0;
      fwd_reset           <= 1'b1;
      slip_toggle         <= 1'b0;
      lost                <= 1'b0;
      fail_step           <= '0;
      fail_cause          <= '0;
      fail_codes          <= '0;
      trained_code        <= '0;
      edge_low            <= '0;
      edge_high           <= '0;
      edge_found          <= '0;
      last_counts         <= '0;
      last_rx_edges       <= '0;
      last_errors         <= '0;
      last_words          <= '0;
      last_overlap        <= '0;
      last_alternation    <= '0;
      word_count          <= '0;
    end else begin
      load_a      <= 1'b0;
      load_b      <= 1'b0;
      bist_launch <= 1'b0;
      map_write   <= 1'b0;
      trial_done  <= trial_end;
      coarse_done <= 1'b0;

      strobe_scan_start <= 1'b0;

      // Trial engine. Only data trials wait for the strobe to reach its code.
      clr <= trial_running && (trial_time == lead - 5'd5 || trial_time == lead - 5'd4);
      if (trial_running) begin
        if (trial_time != '0 || !trial_data || strobe_code == strobe_goal)
          trial_time <= trial_time + 1'b1;
        if (trial_time == lead - 5'd1) begin
          start_counts <= det_counts;
          start_edges  <= rx_edges;
          error_sum    <= '0;
          word_sum     <= '0;
        end else if (trial_time >= lead) begin
          error_sum <= window_errors;
          word_sum  <= window_words;
        end
        if (trial_end) begin
          trial_running <= 1'b0;
          bound_passed  <= in_bound;
          data_passed   <= data_pass;
          clock_passed  <= clock_pass;
          strobe_passed <= strobe_pass;
          last_counts   <= window_counts;
          last_rx_edges <= window_edges;
          last_errors   <= window_errors;
          last_words    <= window_words;
          last_overlap  <= {overlap_data, overlap_clk};
          last_alternation <= {alternation_data, alternation_clk};
        end
      end

      if (step != TRAINED && step != TIMEOUT && step != BIST_SWEEP)
        word_count <= word_count + 1'b1;

      // Note the marker's offset while the strobe steps run, so alignment can slip at once.
      if (step == FWD_RESET) begin
        seen_count <= '0;
      end else if (marker_seen && (step == STROBE_EDGES || step == DATA_RECHECK || step == STROBE_EDGES_AGAIN)) begin
        seen_position <= marker_position;
        if (marker_position != seen_position || seen_count == '0)
          seen_count <= 2'd1;
        else
          seen_count <= 2'd2;
      end
      wait_time <= wait_time + 1'b1;

      if (start) begin
        step          <= RESET_FILL;
        lost          <= 1'b0;
        fail_step     <= '0;
        fail_cause    <= '0;
        fail_codes    <= '0;
        edge_found    <= '0;
        word_count    <= '0;
        wait_time     <= '0;
        trial_running <= 1'b0;
        side_a        <= FINISHED;
        side_b        <= FINISHED;
        strobe_target <= '0;
        det_target    <= '0;
        bist_exit     <= 1'b0;
        bist_done     <= 1'b0;
      end else if (bist_start && step == TRAINED) begin
        step        <= BIST_SWEEP;
        bist_row    <= '0;
        bist_column <= '0;
        bist_down   <= 1'b0;
        bist_launch <= 1'b1;
        bist_exit   <= 1'b1;
        bist_done   <= 1'b0;
        word_count  <= '0;
        wait_time   <= '0;
      end else if (step != TRAINED && step != TIMEOUT && word_count == 12'(TIMEOUT_WORDS - 1)) begin
        step       <= TIMEOUT;
        fail_step  <= step;
        fail_cause <= CAUSE_TIMER;
      end else begin
        logic align_begin;
        align_begin = 1'b0;
        case (step)

          // wait for the bias hold with the forwarded-clock logic in reset, then let the FIFO fill
          RESET_FILL: begin
            fwd_reset <= wait_time < 12'(START_WAIT - FILL_WORDS - 1);
            if (wait_time == 12'(START_WAIT - 1)) begin
              step           <= DET_COARSE;
              index          <= 4'(COARSE_FIRST);
              det_target     <= {4{6'(DET_STRIDE * COARSE_FIRST)}};
              det_coarse     <= '0;
              det_count_fail <= '0;
              ambiguous      <= '0;
              pulses_seen    <= 1'b0;
              coarse_done    <= 1'b0;
              rescan         <= 1'b0;
              trial_running  <= 1'b1;
              trial_data     <= 1'b0;
              trial_time     <= '0;
            end
          end

          // Every fourth code of all four detectors. A detector passes on its own count while its
          // partner's count is out of bound, and by the pair rule otherwise. Where both counts are
          // in bound and the pair fails, the shared overlap flag or the word-clock edges cannot tell
          // which detector failed, so a detector left without a pass is rescanned over those codes,
          // downwards, with its partner at the partner's coarse centre.
          DET_COARSE: begin
            logic [3:0] pair_passes;
            pair_passes = {clock_passed, clock_passed, data_passed, data_passed};

            // The coarse codes do not depend on the results, so the next code is written in the
            // clock of the last count, after which neither its counts nor its flags can move.
            if (trial_end && !rescan && index != 4'(COARSE_LAST)) begin
              det_target    <= {4{6'(DET_STRIDE) * 6'(index + 1'b1)}};
              trial_running <= 1'b1;
              trial_data    <= 1'b0;
              trial_time    <= '0;
            end

            if (trial_done && !rescan) begin
              logic [3:0]  passes;
              logic [15:0] map, fails;
              logic        seen;
              seen = pulses_seen;
              for (int k = 0; k < 4; k++) begin
                passes[k] = bound_passed[k] && (!bound_passed[k ^ 1] || pair_passes[k]);
                seen      = seen || last_counts[k] != '0;
              end
              for (int k = 0; k < 4; k++) begin
                map               = det_coarse[k];
                fails             = det_count_fail[k];
                map[index]        = passes[k];
                fails[index]      = !bound_passed[k];
                det_coarse[k]     <= map;
                det_count_fail[k] <= fails;
              end
              for (int p = 0; p < 2; p++) begin
                map        = ambiguous[p];
                map[index] = bound_passed[2 * p] && bound_passed[2 * p + 1] && !pair_passes[2 * p];
                ambiguous[p] <= map;
              end
              pulses_seen <= seen;
              if (index != 4'(COARSE_LAST))
                index <= index + 1'b1;
              else
                coarse_done <= 1'b1;
            end

            if (trial_done && rescan) begin
              logic [1:0]  active;
              logic [15:0] map, fails;
              active = rescan_active;
              for (int k = 0; k < 4; k++)
                if (rescan_active[k / 2] && rescan_fall[k / 2] == k[0]) begin
                  map                        = det_coarse[k];
                  fails                      = det_count_fail[k];
                  map[rescan_index[k / 2]]   = pair_passes[k];
                  fails[rescan_index[k / 2]] = !bound_passed[k];
                  det_coarse[k]              <= map;
                  det_count_fail[k]          <= fails;
                end
              for (int p = 0; p < 2; p++)
                if (rescan_active[p]) begin
                  rescan_passed[p] <= rescan_passed[p] || pair_passes[2 * p];
                  if ((rescan_passed[p] && !pair_passes[2 * p]) || rescan_index[p] == rescan_low[p])
                    active[p] = 1'b0;
                  else
                    rescan_index[p] <= rescan_index[p] - 1'b1;
                end
              rescan_active <= active;
              if (active != '0) begin
                for (int p = 0; p < 2; p++)
                  if (active[p])
                    det_target[2 * p + int'(rescan_fall[p])] <= 6'(DET_STRIDE) * 6'(rescan_index[p] - 1'b1);
                trial_running <= 1'b1;
                trial_data    <= 1'b0;
                trial_time    <= '0;
              end else begin
                coarse_done <= 1'b1;
              end
            end

            // runs of the scan, or of the scan and its rescan
            if (det_scan_done[0]) begin
              logic [3:0]  missing;
              logic [1:0]  orphans;
              logic [3:0]  low, high;
              logic [15:0] fails;
              for (int k = 0; k < 4; k++) begin
                missing[k] = !det_run_found[k];
                low        = det_run_low[k];
                high       = det_run_high[k];
                fails      = det_count_fail[k];
                det_low[k]         <= 6'(DET_STRIDE) * 6'(low);
                det_high[k]        <= 6'(DET_STRIDE) * 6'(high);
                det_centre[k]      <= 6'(DET_STRIDE / 2) * (6'(low) + 6'(high));
                low_fail_known[k]  <= low != 4'd0 && fails[low - 1'b1];
                high_fail_known[k] <= high != 4'd15 && fails[high + 1'b1];
              end
              for (int p = 0; p < 2; p++)
                orphans[p] = !rescan && (missing[2 * p] != missing[2 * p + 1]) && ambiguous[p] != '0;
              if (!pulses_seen) begin
                step       <= TIMEOUT;
                fail_step  <= DET_COARSE;
                fail_cause <= CAUSE_NO_PULSES;
                fail_codes <= 5'b01111;
              end else if (orphans != '0) begin
                rescan        <= 1'b1;
                rescan_active <= orphans;
                for (int p = 0; p < 2; p++) begin
                  logic [3:0]  top, bottom;
                  logic [15:0] codes;
                  codes  = ambiguous[p];
                  top    = '0;
                  bottom = '0;
                  for (int i = 0; i < 16; i++)
                    if (codes[i])
                      top = 4'(i);
                  for (int i = 15; i >= 0; i--)
                    if (codes[i])
                      bottom = 4'(i);
                  rescan_fall[p]   <= missing[2 * p + 1];
                  rescan_index[p]  <= top;
                  rescan_low[p]    <= bottom;
                  rescan_passed[p] <= 1'b0;
                  if (orphans[p]) begin
                    det_target[2 * p + int'(missing[2 * p + 1])] <= 6'(DET_STRIDE) * 6'(top);
                    det_target[2 * p + int'(missing[2 * p])]     <= 6'(DET_STRIDE / 2) * (6'(det_run_low[2 * p + int'(missing[2 * p])])
                                                                 + 6'(det_run_high[2 * p + int'(missing[2 * p])]));
                  end
                end
                trial_running <= 1'b1;
                trial_data    <= 1'b0;
                trial_time    <= '0;
              end else if (missing != '0) begin
                step       <= TIMEOUT;
                fail_step  <= DET_COARSE;
                fail_cause <= CAUSE_NO_COARSE_PASS;
                fail_codes <= {1'b0, missing};
              end else begin
                step   <= DET_EDGES_RISE;
                side_a <= LOWER;
                side_b <= LOWER;
                load_a <= 1'b1;
                load_b <= 1'b1;
              end
            end
          end
          // rising detectors of both pairs, then the falling ones, each partner at its own coarse centre
          DET_EDGES_RISE, DET_EDGES_FALL: begin
            logic [1:0] partner_a, partner_b;
            logic       reload;
            partner_a = own_a ^ 2'd1;
            partner_b = own_b ^ 2'd1;
            reload    = 1'b0;

            if (trial_done) begin
              if (side_a != FINISHED && done_a) begin
                if (side_a == LOWER) begin
                  edge_low[own_a]   <= edge_a;
                  edge_found[own_a] <= found_a;
                  side_a            <= UPPER;
                  load_a            <= 1'b1;
                  reload            = 1'b1;
                end else begin
                  edge_high[own_a]  <= edge_a;
                  edge_found[own_a] <= edge_found[own_a] && found_a;
                  side_a            <= FINISHED;
                end
              end
              if (side_b != FINISHED && done_b) begin
                if (side_b == LOWER) begin
                  edge_low[own_b]   <= edge_b;
                  edge_found[own_b] <= found_b;
                  side_b            <= UPPER;
                  load_b            <= 1'b1;
                  reload            = 1'b1;
                end else begin
                  edge_high[own_b]  <= edge_b;
                  edge_found[own_b] <= edge_found[own_b] && found_b;
                  side_b            <= FINISHED;
                end
              end
            end

            // launch when a searcher was loaded or took a result and still has codes to try
            if ((load_a || load_b || trial_done) && !reload) begin
              logic active_a, active_b;
              active_a = side_a != FINISHED && !(trial_done && done_a && side_a == UPPER);
              active_b = side_b != FINISHED && !(trial_done && done_b && side_b == UPPER);
              if (active_a || active_b) begin
                det_target[own_a]     <= active_a ? probe_a[5:0] : det_centre[own_a];
                det_target[partner_a] <= det_centre[partner_a];
                det_target[own_b]     <= active_b ? probe_b[5:0] : det_centre[own_b];
                det_target[partner_b] <= det_centre[partner_b];
                trial_running         <= 1'b1;
                trial_data            <= 1'b0;
                trial_time            <= '0;
              end
            end

            // move on once both searchers have finished and their edges are stored
            if (!trial_running && !load_a && !load_b && side_a == FINISHED && side_b == FINISHED) begin
              if (!falling) begin
                step   <= DET_EDGES_FALL;
                side_a <= LOWER;
                side_b <= LOWER;
                load_a <= 1'b1;
                load_b <= 1'b1;
              end else begin
                logic [3:0] missing, narrow;
                for (int i = 0; i < 4; i++) begin
                  missing[i] = !edge_found[i];
                  narrow[i]  = !window_ok(edge_low[i], edge_high[i], floor_codes);
                end
                if (missing != '0 || narrow != '0) begin
                  step       <= TIMEOUT;
                  fail_step  <= DET_EDGES_FALL;
                  fail_cause <= missing != '0 ? CAUSE_EDGE_MISSING : CAUSE_UNDER_FLOOR;
                  fail_codes <= {1'b0, missing | narrow};
                end else begin
                  for (int i = 0; i < 4; i++) begin
                    det_target[i]   <= 6'((edge_low[i] + edge_high[i]) >> 1);
                    trained_code[i] <= (edge_low[i] + edge_high[i]) >> 1;
                  end
                  step      <= FWD_RESET;
                  wait_time <= '0;
                  fwd_reset <= 1'b1;
                end
              end
            end
          end

          // restart the forwarded-clock logic and the FIFO on the trained clock codes
          FWD_RESET: begin
            fwd_reset <= wait_time < 12'(FWD_HOLD - 1);
            if (wait_time == 12'(FWD_WORDS - 1)) begin
              step          <= STROBE_COARSE;
              strobe_target <= '0;
              strobe_coarse <= '0;
              sweep_time    <= '0;
              sweep_done    <= 1'b0;
              confirms      <= '0;
            end
          end

          // Every fourth strobe code, upwards, 8 word clocks each. The checker's words of a code
          // are counted from DATA_LEAD after the code was set, over 4 words.
          STROBE_COARSE: begin
            logic [8:0]  since;
            logic [5:0]  next_slot;
            logic [4:0]  slot;
            logic [2:0]  phase;
            logic [8:0]  sum_errors;
            logic [4:0]  sum_words;
            logic [31:0] passes;
            logic        choose;
            choose = 1'b0;
            passes = strobe_coarse;
            // Once the last code's words are sampled the strobe heads for code 0, so that most of
            // its descent to the chosen run passes while the last words and the scan are still due.
            // A rise is immediate, so this costs nothing when the run lies higher.
            if (!sweep_done && (sweep_time != '0 || strobe_code == strobe_goal)) begin
              sweep_time    <= sweep_time + 1'b1;
              next_slot     = 6'((sweep_time + 1'b1) >> 3);
              strobe_target <= next_slot > 6'(STROBE_CODES - 1) ? 7'd0 : 7'(STROBE_STRIDE) * 7'(next_slot);
            end
            since = sweep_time - 9'(DATA_LEAD);
            slot  = since[7:3];
            phase = since[2:0];
            if (!sweep_done && sweep_time >= 9'(DATA_LEAD) && phase < 3'(SWEEP_COUNT)) begin
              sum_errors = (phase == '0 ? 9'd0 : error_sum) + (checked ? 9'(errors) : 9'd0);
              sum_words  = (phase == '0 ? 5'd0 : word_sum) + 5'(checked);
              error_sum  <= sum_errors;
              word_sum   <= sum_words;
              if (phase == 3'(SWEEP_COUNT - 1)) begin
                passes        = strobe_coarse | (32'(sum_errors == '0 && sum_words == 5'(SWEEP_COUNT)) << slot);
                strobe_coarse <= passes;
                last_errors   <= sum_errors;
                last_words    <= sum_words;
                choose        = slot == 5'(STROBE_CODES - 1);
              end
            end

            // A short count can pass a failing code, so a full trial confirms the chosen run's
            // centre, and a run that fails it is dropped. A short count can also fail a passing
            // code during an error burst, so the coarse codes that bound the run are soft.
            if (trial_done && sweep_done) begin
              if (strobe_passed) begin
                step                <= STROBE_EDGES;
                side_a              <= UPPER;
                load_a              <= 1'b1;
                setup_up_a          <= 1'b1;
                setup_pass_a        <= 7'(STROBE_STRIDE) * 7'(strobe_run_high);
                setup_fail_a        <= 7'(STROBE_STRIDE) * 7'(strobe_run_high + 1'b1);
                setup_known_a       <= 1'b1;
                setup_soft_a        <= 1'b1;
                setup_first_valid_a <= 1'b0;
                setup_step_a        <= 3'(STROBE_STRIDE);
              end else begin
                for (int i = 0; i < STROBE_CODES; i++)
                  if (5'(i) >= strobe_run_low && 5'(i) <= strobe_run_high)
                    passes[i] = 1'b0;
                strobe_coarse <= passes;
                choose = 1'b1;
              end
            end

            if (choose) begin
              sweep_done         <= 1'b1;
              strobe_scan_start  <= 1'b1;
              strobe_scan_passes <= passes;
            end

            if (strobe_scan_done) begin
              confirms <= confirms + 1'b1;
              if (!strobe_run_found || confirms == 2'(STROBE_CONFIRMS)) begin
                step       <= TIMEOUT;
                fail_step  <= STROBE_COARSE;
                fail_cause <= CAUSE_NO_STROBE_RUN;
                fail_codes <= 5'b10000;
              end else begin
                strobe_run_low  <= strobe_found_low;
                strobe_run_high <= strobe_found_high;
                strobe_target   <= 7'(STROBE_STRIDE / 2) * (7'(strobe_found_low) + 7'(strobe_found_high));
                trial_running   <= 1'b1;
                trial_data      <= 1'b1;
                trial_time      <= '0;
              end
            end
          end

          // Strobe edges. Step 7 searches the upper edge first, because the strobe rises at once
          // from the run's centre. Step 9 searches the lower edge first, so that the strobe's last
          // descent, from the upper edge to the centre, passes through the window during alignment.
          STROBE_EDGES, STROBE_EDGES_AGAIN: begin
            logic again;
            again = step == STROBE_EDGES_AGAIN;
            if (trial_done && done_a) begin
              logic       second;
              logic [6:0] low, high, centre;
              second = again ? side_a == UPPER : side_a == LOWER;
              low    = side_a == LOWER ? edge_a : edge_low[STROBE];
              high   = side_a == UPPER ? edge_a : edge_high[STROBE];
              centre = 7'((8'(low) + 8'(high)) >> 1);
              if (side_a == LOWER)
                edge_low[STROBE] <= edge_a;
              else
                edge_high[STROBE] <= edge_a;
              if (!second) begin
                if (again)
                  side_a <= UPPER;
                else
                  side_a <= LOWER;
                edge_found[STROBE]  <= found_a;
                load_a              <= 1'b1;
                setup_up_a          <= again;
                setup_pass_a        <= again ? trained_code[STROBE] : 7'(STROBE_STRIDE) * 7'(strobe_run_low);
                setup_fail_a        <= 7'(STROBE_STRIDE) * 7'(strobe_run_low - 1'b1);
                setup_known_a       <= !again;
                setup_soft_a        <= !again;
                setup_first_a       <= edge_high[STROBE];
                setup_first_valid_a <= again;
                setup_step_a        <= again ? 3'd1 : 3'(STROBE_STRIDE);
              end else begin
                side_a <= FINISHED;
                if (!(found_a && edge_found[STROBE])) begin
                  step       <= TIMEOUT;
                  fail_step  <= step;
                  fail_cause <= CAUSE_STROBE_EDGE;
                  fail_codes <= 5'b10000;
                end else begin
                  edge_found[STROBE]   <= 1'b1;
                  trained_code[STROBE] <= centre;
                  strobe_target        <= centre;
                  if (!again) begin
                    step                  <= DATA_RECHECK;
                    recheck_upper         <= 1'b0;
                    recheck_moved         <= 1'b0;
                    recheck_mode          <= BOTH;
                    det_target[DATA_RISE] <= 6'(edge_low[DATA_RISE]);
                    det_target[DATA_FALL] <= 6'(edge_low[DATA_FALL]);
                    trial_running         <= 1'b1;
                    trial_data            <= 1'b1;
                    trial_time            <= '0;
                  end else begin
                    align_begin = 1'b1;
                  end
                end
              end
            end else if (load_a || (trial_done && !done_a)) begin
              strobe_target <= probe_a;
              trial_running <= 1'b1;
              trial_data    <= 1'b1;
              trial_time    <= '0;
            end
          end

          // Data windows at the trained strobe: both lower edges together, then both upper edges.
          // When a pair of edges fails, each detector is retested alone with its partner at its
          // trained code, and only a detector that fails alone moves its edge inward.
          DATA_RECHECK: if (trial_done) begin
            logic [6:0] rise_low, rise_high, fall_low, fall_high;
            logic       passed, side_done, move_rise, move_fall;
            rise_low  = edge_low[DATA_RISE];
            rise_high = edge_high[DATA_RISE];
            fall_low  = edge_low[DATA_FALL];
            fall_high = edge_high[DATA_FALL];
            passed    = data_passed && strobe_passed;
            side_done = 1'b0;
            move_rise = 1'b0;
            move_fall = 1'b0;
            case (recheck_mode)
              BOTH:       if (passed) side_done = 1'b1;
              RISE_ALONE: move_rise = !passed;
              default:    if (passed) side_done = 1'b1; else move_fall = 1'b1;
            endcase
            if (move_rise || move_fall) begin
              recheck_moved <= 1'b1;
              if (recheck_upper) begin
                rise_high = rise_high - 7'(move_rise);
                fall_high = fall_high - 7'(move_fall);
              end else begin
                rise_low = rise_low + 7'(move_rise);
                fall_low = fall_low + 7'(move_fall);
              end
              edge_low[DATA_RISE]  <= rise_low;
              edge_high[DATA_RISE] <= rise_high;
              edge_low[DATA_FALL]  <= fall_low;
              edge_high[DATA_FALL] <= fall_high;
            end

            if (!window_ok(rise_low, rise_high, floor_codes) || !window_ok(fall_low, fall_high, floor_codes)) begin
              step       <= TIMEOUT;
              fail_step  <= DATA_RECHECK;
              fail_cause <= CAUSE_RECHECK_FLOOR;
              fail_codes <= {3'b000, !window_ok(fall_low, fall_high, floor_codes), !window_ok(rise_low, rise_high, floor_codes)};
            end else if (side_done && recheck_upper) begin
              trained_code[DATA_RISE] <= (rise_low + rise_high) >> 1;
              trained_code[DATA_FALL] <= (fall_low + fall_high) >> 1;
              det_target[DATA_RISE]   <= 6'((rise_low + rise_high) >> 1);
              det_target[DATA_FALL]   <= 6'((fall_low + fall_high) >> 1);

              // Unmoved data edges leave the data codes where step 7 found the strobe edges, so
              // searching them again would repeat the same trials.
              if (!recheck_moved) begin
                align_begin = 1'b1;
              end else begin
                step                <= STROBE_EDGES_AGAIN;
                side_a              <= LOWER;
                load_a              <= 1'b1;
                setup_up_a          <= 1'b0;
                setup_pass_a        <= trained_code[STROBE];
                setup_known_a       <= 1'b0;
                setup_soft_a        <= 1'b0;
                setup_first_a       <= edge_low[STROBE];
                setup_first_valid_a <= 1'b1;
                setup_step_a        <= 3'd1;
              end
            end else begin
              logic     upper;
              recheck_t mode;
              upper = recheck_upper || side_done;
              if (side_done)
                mode = BOTH;
              else if (recheck_mode == BOTH || move_rise)
                mode = RISE_ALONE;
              else if (recheck_mode == RISE_ALONE)
                mode = FALL_ALONE;
              else
                mode = recheck_mode;
              recheck_upper <= upper;
              recheck_mode  <= mode;
              det_target[DATA_RISE] <= mode == FALL_ALONE ? 6'(trained_code[DATA_RISE]) : 6'(upper ? rise_high : rise_low);
              det_target[DATA_FALL] <= mode == RISE_ALONE ? 6'(trained_code[DATA_FALL]) : 6'(upper ? fall_high : fall_low);
              trial_running <= 1'b1;
              trial_data    <= 1'b1;
              trial_time    <= '0;
            end
          end

          // marker twice at one offset, slip onto it, and see it at the word boundary
          ALIGN: begin
            logic aligned;
            aligned = 1'b0;
            if (checked && align_phase == CHECK)
              align_errors <= align_errors + 9'(errors);
            // Run a failed confirming trial once more, because a burst of errors can fail a good
            // code once. Only a second failure stops training.
            if (trial_done) begin
              if (data_passed && clock_passed) begin
                confirm_passed <= 1'b1;
              end else if (!confirm_retried) begin
                confirm_retried <= 1'b1;
                trial_running   <= 1'b1;
                trial_data      <= 1'b0;
                trial_time      <= '0;
              end else begin
                step       <= TIMEOUT;
                fail_step  <= ALIGN;
                fail_cause <= CAUSE_CONFIRM;
                fail_codes <= {1'b0, {2{!clock_passed}}, {2{!data_passed}}};
              end
            end
            case (align_phase)
              FIND: if (marker_seen) begin
                align_position <= marker_position;
                align_phase    <= CONFIRM;
                wait_time      <= '0;
              end
              CONFIRM: if (marker_seen) begin
                align_position <= marker_position;
                wait_time      <= '0;
                if (marker_position == align_position) begin
                  slips_left  <= marker_position;
                  align_phase <= SLIP;
                end
              end
              SLIP: begin
                if (slips_left == '0) begin
                  align_phase <= FLUSH;
                  wait_time   <= '0;
                end else begin
                  slip_toggle <= !slip_toggle;
                  slips_left  <= slips_left - 1'b1;
                end
              end
              FLUSH: if (wait_time == 12'(FLUSH_WORDS - 1)) begin
                align_phase  <= CHECK;
                align_errors <= '0;
                wait_time    <= '0;
              end
              CHECK: if (marker_seen) begin
                if (marker_position != '0) begin
                  align_position <= marker_position;
                  align_phase    <= CONFIRM;
                  wait_time      <= '0;
                end else if (align_errors != '0 || (checked && errors != '0)) begin
                  step       <= TIMEOUT;
                  fail_step  <= ALIGN;
                  fail_cause <= CAUSE_ALIGN_ERRORS;
                end else if (confirm_passed) begin
                  aligned = 1'b1;
                end else begin
                  align_phase <= HOLD;
                end
              end
              HOLD: aligned = confirm_passed;
              default: align_phase <= FIND;
            endcase
            if (aligned) begin
              step         <= TRAINED;
              monitor_time <= '0;
              start_edges  <= rx_edges;
              bist_done    <= bist_exit;
            end
            if ((align_phase == FIND || align_phase == CONFIRM || align_phase == CHECK)
                && wait_time == 12'(MARKER_WAIT) && !marker_seen) begin
              step       <= TIMEOUT;
              fail_step  <= ALIGN;
              fail_cause <= CAUSE_NO_MARKER;
            end
          end

          // forwarded word-clock edges every 16 word clocks, and the FIFO's fill, while trained
          TRAINED: begin
            monitor_time <= monitor_time + 1'b1;
            if (monitor_time == 4'(MONITOR_WORDS - 1))
              start_edges <= rx_edges;
            if (monitor_time == 4'(MONITOR_WORDS - 1) && !edges_ok) begin
              step       <= TIMEOUT;
              lost       <= 1'b1;
              fail_step  <= TRAINED;
              fail_cause <= CAUSE_CLOCK_LOST;
              fail_codes <= 5'b01100;
            end else if (fifo_fault) begin
              step       <= TIMEOUT;
              lost       <= 1'b1;
              fail_step  <= TRAINED;
              fail_cause <= CAUSE_FIFO_FAULT;
              fail_codes <= 5'b01100;
            end
          end

          // One point at a time: the data pair moved by the row's offset, the strobe at the column's
          // code. A point off the code range, or one whose checker saw fewer words than the dwell,
          // is stored as a full count.
          BIST_SWEEP: begin
            logic       finish;
            logic [3:0] count;
            finish = 1'b0;
            count  = 4'(MAP_FULL);
            if (bist_launch) begin
              if (bist_clipped) begin
                finish = 1'b1;
              end else begin
                det_target[DATA_RISE] <= bist_rise[5:0];
                det_target[DATA_FALL] <= bist_fall[5:0];
                strobe_target         <= bist_strobe[6:0];
                trial_running         <= 1'b1;
                trial_data            <= 1'b1;
                trial_time            <= '0;
              end
            end
            if (trial_done) begin
              finish = 1'b1;
              if (last_words == bist_dwell && last_errors < 9'(MAP_FULL))
                count = last_errors[3:0];
            end

            if (finish) begin
              map_write       <= 1'b1;
              map_write_point <= {bist_row, bist_column};
              map_write_count <= count;
              if (bist_column == (bist_down ? 4'd0 : 4'(MAP_SIDE - 1))) begin
                if (bist_row == 4'(MAP_SIDE - 1)) begin
                  step                  <= BIST_RESTORE;
                  det_target[DATA_RISE] <= 6'(trained_code[DATA_RISE]);
                  det_target[DATA_FALL] <= 6'(trained_code[DATA_FALL]);
                  strobe_target         <= trained_code[STROBE];
                  wait_time             <= '0;
                end else begin
                  bist_row    <= bist_row + 1'b1;
                  bist_down   <= !bist_down;
                  bist_launch <= 1'b1;
                end
              end else begin
                bist_column <= bist_down ? bist_column - 1'b1 : bist_column + 1'b1;
                bist_launch <= 1'b1;
              end
            end
          end

          // trained codes back, and the words of the last point flushed before alignment
          BIST_RESTORE: begin
            if (strobe_code != strobe_goal) begin
              wait_time <= '0;
            end else if (wait_time == 12'(FLUSH_WORDS - 1)) begin
              align_begin = 1'b1;
            end
          end

          default: ;
        endcase

        // Alignment slips at once when steps 7 to 9 saw the marker twice at one offset. No search
        // tries a trained detector code itself, so a detector trial at the trained codes runs beside
        // the alignment and must pass, on its first or second run, before TRAINED.
        if (align_begin) begin
          step            <= ALIGN;
          align_phase     <= FIND;
          if (seen_count == 2'd2 && step != BIST_RESTORE)
            align_phase <= SLIP;
          slips_left      <= seen_position;
          wait_time       <= '0;
          confirm_passed  <= 1'b0;
          confirm_retried <= 1'b0;
          trial_running   <= 1'b1;
          trial_data      <= 1'b0;
          trial_time      <= '0;
        end
      end
    end
  end

endmodule
