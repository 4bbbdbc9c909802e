// CLUNE logic bench

`timescale 1ps / 1ps

module logic_tb;

  localparam int WORD_CLOCK = 2000;
  localparam int TRAIN_LIMIT = 2300;
  localparam int TIMEOUT_WORDS = 2048;
  localparam int CHECK_WORDS = 256;
  localparam int DATA_WORDS = 96;
  localparam int ROOM_WORDS = 1843;

  // sequencer steps and causes, as in the status register
  localparam int DET_COARSE = 2;
  localparam int DET_EDGES_FALL = 4;
  localparam int STROBE_COARSE = 6;
  localparam int CAUSE_NO_COARSE_PASS = 2;
  localparam int CAUSE_EDGE_MISSING = 3;
  localparam int CAUSE_UNDER_FLOOR = 4;
  localparam int CAUSE_NO_STROBE_RUN = 5;
  localparam int CAUSE_NO_PULSES = 10;
  localparam int CAUSE_CLOCK_LOST = 11;
  localparam int CAUSE_FIFO_FAULT = 12;
  localparam int CAUSE_CONFIRM = 13;
  localparam int TRAINED_STEP = 11;
  localparam int ALIGN_STEP = 10;
  localparam int BIST_SWEEP = 13;
  localparam int BIST_RESTORE = 14;

  // BIST grid and the bound on one sweep in word clocks
  localparam int MAP_SIDE = 16;
  localparam int MAP_POINTS = MAP_SIDE * MAP_SIDE;
  localparam int MAP_FULL = 15;
  localparam int BIST_LIMIT = 20000;

  // Words reach the checker at most 11 word clocks after the sampler (words_in_flight), so a count
  // whose words were all sampled 2 word clocks or more after its codes starts 13 word clocks after.
  localparam int COUNT_LEAD = 13;

  logic        ref_clk;
  logic        tx_rst_n, rx_rst_n;
  logic        data_mode;
  logic [15:0] data_in;
  logic        ready;
  logic [7:0]  tx_word;
  logic        tx_clk, rx_clk;
  logic [7:0]  rx_byte;
  logic        tog_data_rise, tog_data_fall, tog_clk_rise, tog_clk_fall;
  logic        overlap_data, overlap_clk;
  logic [7:0]  bus_address;
  logic [15:0] bus_write_data;
  logic        bus_write;
  logic [15:0] bus_read_data;
  logic [5:0]  thr_data_rise, thr_data_fall, thr_clk_rise, thr_clk_fall;
  logic [6:0]  strobe;
  logic        clr, fwd_reset;
  logic [15:0] rx_word;
  logic        rx_word_valid;
  logic        trained, timed_out;

  tx_logic tx (
    .tx_clk(tx_clk), .rst_n(tx_rst_n), .data_mode(data_mode), .data_in(data_in),
    .ready(ready), .tx_word(tx_word)
  );

  rx_logic rx (
    .ref_clk(ref_clk), .rx_clk(rx_clk), .rst_n(rx_rst_n), .rx_byte(rx_byte),
    .tog_data_rise(tog_data_rise), .tog_data_fall(tog_data_fall),
    .tog_clk_rise(tog_clk_rise), .tog_clk_fall(tog_clk_fall),
    .overlap_data(overlap_data), .overlap_clk(overlap_clk),
    .bus_address(bus_address), .bus_write_data(bus_write_data), .bus_write(bus_write),
    .bus_read_data(bus_read_data),
    .thr_data_rise(thr_data_rise), .thr_data_fall(thr_data_fall),
    .thr_clk_rise(thr_clk_rise), .thr_clk_fall(thr_clk_fall), .strobe(strobe),
    .clr(clr), .fwd_reset(fwd_reset), .rx_word(rx_word), .rx_word_valid(rx_word_valid),
    .trained(trained), .timed_out(timed_out)
  );

  lane_standin lane (
    .rx_rst_n(rx_rst_n), .tx_word(tx_word),
    .thr_data_rise(thr_data_rise), .thr_data_fall(thr_data_fall),
    .thr_clk_rise(thr_clk_rise), .thr_clk_fall(thr_clk_fall), .strobe(strobe),
    .clr(clr), .fwd_reset(fwd_reset), .tx_clk(tx_clk), .rx_clk(rx_clk), .rx_byte(rx_byte),
    .tog_data_rise(tog_data_rise), .tog_data_fall(tog_data_fall),
    .tog_clk_rise(tog_clk_rise), .tog_clk_fall(tog_clk_fall),
    .overlap_data(overlap_data), .overlap_clk(overlap_clk)
  );

  // ref_clk at the TX word rate over two, with a phase moved only while in reset
  integer ref_shift;
  initial begin
    ref_clk   = 0;
    ref_shift = 0;
    forever begin
      if (ref_shift != 0) begin
        #(ref_shift);
        ref_shift = 0;
      end
      #(WORD_CLOCK / 2) ref_clk = !ref_clk;
    end
  end

  // counting data words while the TX is in data mode
  always @(posedge tx_clk)
    if (ready)
      data_in <= data_in + 1'b1;

  // strobe slew rule, held in every case
  integer slew_violations;
  logic [6:0] strobe_before;
  always @(posedge ref_clk) begin
    if (rx_rst_n && int'(strobe_before) > int'(strobe) + 1) begin
      slew_violations = slew_violations + 1;
      $display("  strobe dropped from %0d to %0d in one word clock at %0t", strobe_before, strobe, $time);
    end
    strobe_before <= strobe;
  end

  // trace of every trial
  integer trace;
  always @(posedge ref_clk)
    if (trace != 0 && rx.sequencer.trial_end)
      $fdisplay(trace, "%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d",
                rx.sequencer.word_count, rx.sequencer.step,
                thr_data_rise, thr_data_fall, thr_clk_rise, thr_clk_fall, strobe,
                rx.sequencer.window_counts[0], rx.sequencer.window_counts[1],
                rx.sequencer.window_counts[2], rx.sequencer.window_counts[3],
                rx.sequencer.window_edges, rx.sequencer.window_errors, rx.sequencer.window_words);

  // codes at the lane at the end of every BIST count, and the steps after a BIST request
  integer     bist_points;
  integer     point_rise [MAP_POINTS];
  integer     point_fall [MAP_POINTS];
  integer     point_strobe [MAP_POINTS];
  integer     point_age [MAP_POINTS];
  integer     code_age;
  logic [18:0] codes_before;
  integer     bist_steps [8];
  integer     bist_step_count;
  integer     step_before;
  always @(posedge ref_clk) begin
    if ({thr_data_rise, thr_data_fall, strobe} !== codes_before)
      code_age = 0;
    else
      code_age = code_age + 1;
    codes_before = {thr_data_rise, thr_data_fall, strobe};
    if (rx.sequencer.step == BIST_SWEEP && rx.sequencer.trial_end && bist_points < MAP_POINTS) begin
      point_rise[bist_points]   = thr_data_rise;
      point_fall[bist_points]   = thr_data_fall;
      point_strobe[bist_points] = strobe;
      point_age[bist_points]    = code_age;
      bist_points = bist_points + 1;
    end
    if (rx.sequencer.step != step_before && bist_step_count >= 0 && bist_step_count < 8) begin
      bist_steps[bist_step_count] = rx.sequencer.step;
      bist_step_count = bist_step_count + 1;
    end
    step_before = rx.sequencer.step;
  end

  // Trials with a detector on a code that misses or adds one edge per trial: those that the
  // alternation flag alone failed, and those whose pair passed.
  integer alternation_catches;
  integer alternation_escapes;
  bit     pair_checked;
  bit     alternation_required;
  always @(posedge ref_clk)
    if (rx.sequencer.trial_end)
      for (int p = 0; p < 2; p++)
        if (once_code(2 * p) || once_code(2 * p + 1)) begin
          pair_checked = p == 0 ? rx.sequencer.data_pass : rx.sequencer.clock_pass;
          if (pair_checked)
            alternation_escapes = alternation_escapes + 1;
          if ((p == 0 ? rx.sequencer.alternation_data : rx.sequencer.alternation_clk) && counts_rule(p))
            alternation_catches = alternation_catches + 1;
        end

  // Settling windows: the stand-in's shift when the first coarse count starts, and at the word clock
  // where it started before the start-up wait (20 word clocks of step 1 and the trial's lead).
  localparam int UNWAITED_COUNT = 26;
  integer first_count_shift;
  integer unwaited_shift;
  bit     settle_required;
  always @(posedge ref_clk) begin
    if (first_count_shift < 0 && rx.sequencer.step == DET_COARSE && rx.sequencer.trial_time == rx.sequencer.DET_LEAD)
      first_count_shift = lane.settle_shift;
    if (unwaited_shift < 0 && rx.sequencer.word_count == UNWAITED_COUNT)
      unwaited_shift = lane.settle_shift;
  end

  // a burst of sampler errors, 16 word clocks from when the coarse strobe sweep sets burst_code
  integer burst_code;
  integer burst_slots;
  bit     burst_required;
  always @(posedge ref_clk)
    if (burst_code >= 0 && rx.sequencer.step == STROBE_COARSE && !rx.sequencer.sweep_done && strobe == burst_code) begin
      lane.burst_left = 16 * 16;
      burst_code      = -1;
    end

  // A toggle burst of 16 word clocks over the counts of the first confirming trial, armed by
  // confirm_burst. Every confirming trial's end is counted, with the result of the first.
  bit     confirm_burst;
  bit     confirm_burst_required;
  integer confirm_trials;
  bit     first_confirm_passed;
  always @(posedge ref_clk) begin
    if (confirm_burst && rx.sequencer.step == ALIGN_STEP && rx.sequencer.trial_running
        && rx.sequencer.trial_time == rx.sequencer.DET_LEAD) begin
      lane.toggle_burst_left = 16 * 16;
      confirm_burst          = 0;
    end
    if (rx.sequencer.step == ALIGN_STEP && rx.sequencer.trial_end) begin
      if (confirm_trials == 0)
        first_confirm_passed = rx.sequencer.data_pass && rx.sequencer.clock_pass;
      confirm_trials = confirm_trials + 1;
    end
  end

  integer cases, failures;

  // word clocks of each step, printed while step_log is set
  integer step_log;
  integer logged_step;
  integer step_start;
  always @(posedge ref_clk)
    if (rx.sequencer.step != logged_step) begin
      if (step_log != 0 && logged_step != 0)
        $display("    step %0d took %0d word clocks", logged_step, rx.sequencer.word_count - step_start);
      logged_step = rx.sequencer.step;
      step_start  = rx.sequencer.word_count;
    end

  // most word clocks of any case that trained
  integer worst_words;
  string  worst_case;
  string  only;

  // a group of cases runs unless +only lists other groups, separated by commas
  function automatic bit chosen(input string group);
    string list, wanted;
    if (only.len() == 0)
      return 1;
    list   = {",", only, ","};
    wanted = {",", group, ","};
    for (int i = 0; i + wanted.len() <= list.len(); i++)
      if (list.substr(i, i + wanted.len() - 1) == wanted)
        return 1;
    return 0;
  endfunction

  integer reset_unknowns;
  string  windows_root;
  string  maps_root;
  string  case_name;
  bit     file_error;

  // windows from the model's files
  integer     loaded [128];
  logic [3:0] raw [128];

  task automatic load_file(input string path, input integer count);
    for (int c = 0; c < 128; c++)
      raw[c] = 4'bx;
    $readmemh(path, raw, 0, count - 1);
    for (int c = 0; c < 128; c++) begin
      loaded[c] = 0;
      if (c < count) begin
        if ($isunknown(raw[c]) || raw[c] > (count == 64 ? 4'd2 : 4'd1)) begin
          file_error = 1;
          loaded[c]  = 1;
        end else begin
          loaded[c] = raw[c];
        end
      end
    end
  endtask

  task automatic load_windows(input string folder);
    string  names [4];
    names = '{"data_rise", "data_fall", "clock_rise", "clock_fall"};
    for (int k = 0; k < 4; k++) begin
      load_file({folder, "/window_", names[k], ".hex"}, 64);
      for (int c = 0; c < 64; c++)
        lane.status[k][c] = loaded[c];
    end
    load_file({folder, "/window_strobe.hex"}, 128);
    for (int c = 0; c < 128; c++)
      lane.strobe_status[c] = loaded[c];
  endtask

  // synthetic windows
  task automatic detector_window(input integer k, input integer low, input integer high);
    for (int c = 0; c < 64; c++)
      lane.status[k][c] = c < low ? 1 : (c > high ? 2 : 0);
  endtask

  task automatic strobe_window(input integer low, input integer high);
    for (int c = 0; c < 128; c++)
      lane.strobe_status[c] = (c >= low && c <= high) ? 0 : 1;
  endtask

  task automatic strobe_periodic(input integer period, input integer width, input integer phase);
    for (int c = 0; c < 128; c++)
      lane.strobe_status[c] = (((c - phase) % period + period) % period) < width ? 0 : 1;
  endtask

  // period and whole width of the strobe window in a file, from the starts of two bounded runs
  task automatic strobe_shape(output integer period, output integer width);
    integer starts [2];
    integer found, length;
    found  = 0;
    width  = 0;
    period = 0;
    for (int c = 1; c < 128; c++)
      if (lane.strobe_status[c] == 0 && lane.strobe_status[c - 1] != 0) begin
        if (found < 2)
          starts[found] = c;
        found = found + 1;
        length = 0;
        while (c + length < 128 && lane.strobe_status[c + length] == 0)
          length = length + 1;
        if (c + length < 128 && length > width)
          width = length;
      end
    if (found >= 2)
      period = starts[1] - starts[0];
  endtask

  // reset both ends; delays in ps from the start of the case
  task automatic reset_lane(input integer tx_delay, input integer rx_delay, input integer ref_phase);
    tx_rst_n        = 0;
    rx_rst_n        = 0;
    data_mode       = 0;
    bus_write       = 0;
    bus_address     = 0;
    bus_write_data  = 0;
    slew_violations = 0;
    lane.find_upper();
    for (int k = 0; k < 4; k++)
      lane.misses[k] = 0;
    #(20 * WORD_CLOCK);
    ref_shift = ref_phase;
    #(4 * WORD_CLOCK);
    fork
      begin #(tx_delay) tx_rst_n = 1; end
      begin #(rx_delay) rx_rst_n = 1; end
    join
  endtask

  task automatic default_lane();
    for (int k = 0; k < 4; k++)
      lane.offset[k] = 0;
    lane.reversed   = 0;
    lane.stuck_zero = 0;
    lane.delay_ui   = 37;
    file_error      = 0;
    lane.demux_delay = lane.DEMUX_LATENCY;
    lane.weak_run    = 4;
    lane.clock_every = 16;
    lane.tx_silent   = 0;
    lane.slip_bits   = 0;
    lane.map_answers = 0;
    lane.settle_codes = 0;
    lane.burst_left   = 0;
    burst_code        = -1;
    burst_slots       = 0;
    lane.toggle_burst_left = 0;
    confirm_burst          = 0;
    confirm_burst_required = 0;
    confirm_trials         = 0;
    first_confirm_passed   = 0;
    for (int k = 0; k < 4; k++) begin
      lane.hole_code[k]   = -1;
      lane.hole_adds[k]   = 0;
      lane.weak_codes[k]  = 0;
      lane.extra_codes[k] = 0;
      lane.weak_count[k]  = 0;
      lane.sampler_low_codes[k] = 0;
      lane.once_miss_codes[k]   = 0;
      lane.once_extra_codes[k]  = 0;
    end
    alternation_catches  = 0;
    alternation_escapes  = 0;
    alternation_required = 0;
    first_count_shift    = -1;
    unwaited_shift       = -1;
    settle_required      = 0;
    burst_required       = 0;
  endtask

  function automatic bit once_code(input integer k);
    integer state;
    state = lane.code_status(k, code_out(k));
    return state == 6 || state == 7;
  endfunction

  // the pair rule without the alternation flag
  function automatic bit counts_rule(input integer p);
    integer first, second;
    first  = rx.sequencer.window_counts[2 * p];
    second = rx.sequencer.window_counts[2 * p + 1];
    return rx.sequencer.in_bound[2 * p] && rx.sequencer.in_bound[2 * p + 1]
           && (p == 0 ? !rx.sequencer.overlap_data : !rx.sequencer.overlap_clk && rx.sequencer.edges_ok)
           && first - second <= 1 && second - first <= 1;
  endfunction

  // a training's word clocks into the worst over the cases, failing one past the room
  task automatic count_training(input string name, input integer words, inout string reason);
    if (words > ROOM_WORDS)
      reason = {reason, $sformatf(" %0d word clocks, more than %0d;", words, ROOM_WORDS)};
    if (words > worst_words) begin
      worst_words = words;
      worst_case  = name;
    end
  endtask

  // run training to its end, bounded by word clocks
  task automatic train(output integer words);
    integer waited;
    waited = 0;
    while (!trained && !timed_out && waited < TRAIN_LIMIT) begin
      @(posedge ref_clk);
      waited = waited + 1;
    end
    repeat (4) @(posedge ref_clk);
    words = rx.sequencer.word_count;
  endtask

  // expected centre of a detector's window, or -1 without a whole window at least the floor wide
  function automatic integer detector_centre(input integer k);
    integer low, high;
    low  = -1;
    high = -1;
    for (int c = 0; c < 64; c++)
      if (lane.code_status(k, c) == 0) begin
        if (low < 0)
          low = c;
        high = c;
      end
    if (low <= 0 || high >= 63 || high - low + 1 < 12)
      return -1;
    return (low + high) / 2;
  endfunction

  // whether the strobe code is the centre of a window with a failing code on each side
  function automatic bit strobe_centred(input integer code);
    integer low, high;
    if (lane.strobe_status[code] != 0)
      return 0;
    low  = code;
    high = code;
    while (low > 0 && lane.strobe_status[low - 1] == 0)
      low = low - 1;
    while (high < 127 && lane.strobe_status[high + 1] == 0)
      high = high + 1;
    return low > 0 && high < 127 && code == (low + high) / 2;
  endfunction

  function automatic integer code_out(input integer k);
    case (k)
      0: return thr_data_rise;
      1: return thr_data_fall;
      2: return thr_clk_rise;
      default: return thr_clk_fall;
    endcase
  endfunction

  // trained codes against the window centres
  task automatic check_codes(inout string reason);
    for (int k = 0; k < 4; k++)
      if (code_out(k) != detector_centre(k))
        reason = {reason, $sformatf(" detector %0d at %0d, centre %0d;", k, code_out(k), detector_centre(k))};
    if (!strobe_centred(strobe))
      reason = {reason, $sformatf(" strobe %0d not a whole window's centre;", strobe)};
  endtask

  // received words after training: PRBS7 without errors and a marker every 32 words at the boundary
  task automatic check_words(inout string reason);
    integer words, errors, markers, since, bad_spacing, waited;
    words = 0; errors = 0; markers = 0; since = -1; bad_spacing = 0; waited = 0;
    while (words < CHECK_WORDS && waited < 2 * CHECK_WORDS) begin
      @(posedge ref_clk);
      waited = waited + 1;
      if (rx_word_valid) begin
        words  = words + 1;
        errors = errors + rx.word_errors;
        if (rx_word == 16'hFF48) begin
          if (since >= 0 && since != 32)
            bad_spacing = bad_spacing + 1;
          markers = markers + 1;
          since   = 0;
        end
        if (since >= 0)
          since = since + 1;
      end
    end
    if (words < CHECK_WORDS)
      reason = {reason, $sformatf(" %0d words in %0d word clocks;", words, waited)};
    if (errors != 0)
      reason = {reason, $sformatf(" %0d PRBS errors in %0d words;", errors, words)};
    if (markers < CHECK_WORDS / 32 - 1 || bad_spacing != 0)
      reason = {reason, $sformatf(" %0d aligned markers, %0d at a wrong spacing;", markers, bad_spacing)};
  endtask

  // data mode: a counting word stream must arrive whole and in order
  task automatic check_data_mode(inout string reason);
    integer words, breaks, waited;
    logic [15:0] previous;
    data_mode = 1;
    repeat (40) @(posedge ref_clk);
    words = 0; breaks = 0; waited = 0;
    while (words < DATA_WORDS && waited < 2 * DATA_WORDS) begin
      @(posedge ref_clk);
      waited = waited + 1;
      if (rx_word_valid) begin
        if (words > 0 && rx_word != previous + 16'd1)
          breaks = breaks + 1;
        previous = rx_word;
        words    = words + 1;
      end
    end
    if (words < DATA_WORDS || breaks != 0)
      reason = {reason, $sformatf(" data mode: %0d words, %0d out of sequence;", words, breaks)};
    data_mode = 0;
  endtask

  task automatic report(input string name, input string reason);
    cases = cases + 1;
    if (slew_violations != 0)
      reason = {reason, $sformatf(" %0d strobe drops over one code a word clock;", slew_violations)};
    if (file_error)
      reason = {reason, " a window file is missing or garbled;"};
    if (reason.len() == 0) begin
      $display("PASS %s", name);
    end else begin
      failures = failures + 1;
      $display("FAIL %s:%s", name, reason);
    end
    $fflush;
  endtask

  function automatic string status_text();
    return $sformatf("state %0d, step %0d, cause %0d, codes %0d %0d %0d %0d %0d, %0d word clocks",
                     rx.sequencer.step, rx.sequencer.fail_step, rx.sequencer.fail_cause,
                     thr_data_rise, thr_data_fall, thr_clk_rise, thr_clk_fall, strobe,
                     rx.sequencer.word_count);
  endfunction

  // a case that must train onto the window centres and carry words
  task automatic expect_trained(input string name, input bit data_check);
    integer words;
    string  reason;
    reason = "";
    train(words);
    $display("  %s: %s", name, status_text());

    // every trial on a one-edge code must fail, and some only on the alternation flag
    if (alternation_required) begin
      $display("    %0d trials failed on the alternation flag alone, %0d pairs passed on a one-edge code",
               alternation_catches, alternation_escapes);
      if (alternation_catches == 0 || alternation_escapes != 0)
        reason = {reason, $sformatf(" %0d alternation catches, %0d passes on a one-edge code;",
                                    alternation_catches, alternation_escapes)};
    end

    // the first coarse count must see the settled windows, where the count without the wait did not
    if (settle_required) begin
      $display("    windows %0d codes up at word clock %0d, %0d codes up at the first coarse count",
               unwaited_shift, UNWAITED_COUNT, first_count_shift);
      if (first_count_shift != 0 || unwaited_shift <= 0)
        reason = {reason, $sformatf(" windows %0d codes up at word clock %0d and %0d at the first count;",
                                    unwaited_shift, UNWAITED_COUNT, first_count_shift)};
    end

    // the burst must have failed coarse strobe codes that pass without it
    if (burst_required) begin
      burst_slots = 0;
      for (int i = 0; i < 32; i++)
        if (lane.strobe_status[4 * i] == 0 && !rx.sequencer.strobe_coarse[i])
          burst_slots = burst_slots + 1;
      $display("    the burst failed %0d passing coarse strobe codes", burst_slots);
      if (burst_slots < 2)
        reason = {reason, $sformatf(" the burst failed %0d coarse strobe codes;", burst_slots)};
    end

    // the toggle burst must have failed the first confirming trial, and the second must have passed
    if (confirm_burst_required) begin
      $display("    %0d confirming trials, the first %s", confirm_trials, first_confirm_passed ? "passed" : "failed");
      if (confirm_trials != 2 || first_confirm_passed)
        reason = {reason, $sformatf(" %0d confirming trials, the first %s;", confirm_trials,
                                    first_confirm_passed ? "passed" : "failed")};
    end

    if (!trained) begin
      reason = {reason, " not trained;"};
    end else begin
      count_training(name, words, reason);
      check_codes(reason);
      check_words(reason);
      if (data_check)
        check_data_mode(reason);
    end
    report(name, reason);
  endtask

  // a case that must time out with a given step and cause
  task automatic expect_timeout(input string name, input integer step, input integer cause);
    integer words;
    string  reason;
    reason = "";
    train(words);
    $display("  %s: %s", name, status_text());
    if (!timed_out)
      reason = {reason, trained ? " trained;" : " neither trained nor timed out;"};
    else if (rx.sequencer.fail_step != step || rx.sequencer.fail_cause != cause)
      reason = {reason, $sformatf(" step %0d cause %0d, expected step %0d cause %0d;",
                                  rx.sequencer.fail_step, rx.sequencer.fail_cause, step, cause)};
    report(name, reason);
  endtask

  // unknown or undriven output bits of both tops
  function automatic integer unknown_outputs();
    logic [76:0] outputs;
    integer count;
    outputs = {ready, tx_word, bus_read_data, thr_data_rise, thr_data_fall, thr_clk_rise, thr_clk_fall,
               strobe, clr, fwd_reset, rx_word, rx_word_valid, trained, timed_out};
    count = 0;
    for (int i = 0; i < 77; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        count = count + 1;
    return count;
  endfunction

  // register bus, driven between ref_clk edges
  task automatic bus_write_word(input logic [7:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    bus_address    = address;
    bus_write_data = value;
    bus_write      = 1;
    @(negedge ref_clk);
    bus_write = 0;
  endtask

  task automatic bus_read_word(input logic [7:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    bus_address = address;
    @(negedge ref_clk);
    @(negedge ref_clk);
    value = bus_read_data;
  endtask

  function automatic integer any_code(input integer k);
    return k == 4 ? strobe : code_out(k);
  endfunction

  // word clocks until a line held at 0 shows at the checker, at most 64
  task automatic zero_line_delay(output integer waited);
    lane.stuck_zero = 1;
    waited = 0;
    while (!(rx_word_valid && rx.word_errors != 0) && waited < 64) begin
      @(posedge ref_clk);
      waited = waited + 1;
    end
    lane.stuck_zero = 0;
  endtask

  // cases

  task automatic case_reset();
    string reason;
    integer during, after;
    reason = "";
    default_lane();
    tx_rst_n = 0;
    rx_rst_n = 0;
    bus_write = 0;
    bus_address = 0;
    bus_write_data = 0;
    data_mode = 0;
    #(10 * WORD_CLOCK);
    during = unknown_outputs();
    tx_rst_n = 1;
    rx_rst_n = 1;
    #(10 * WORD_CLOCK);
    after = unknown_outputs();
    reset_unknowns = during + after;
    if (reset_unknowns != 0)
      reason = $sformatf(" %0d unknown output bits in reset, %0d after", during, after);
    report("reset_unknowns (outputs of rx_logic and tx_logic after reset)", reason);
  endtask

  task automatic case_model(input string corner, input string finding);
    default_lane();
    load_windows({windows_root, "/", corner});
    reset_lane(3100, 1700, 0);
    step_log = 1;
    expect_trained($sformatf("train_%s (%s)", corner, finding), corner == "tt");
    step_log = 0;
  endtask

  task automatic case_weak();
    default_lane();
    load_windows({windows_root, "/ss"});
    for (int k = 0; k < 4; k++)
      detector_window(k, 20, 19);
    reset_lane(0, 0, 0);
    expect_timeout("weak_step_times_out (finding 11)", DET_COARSE, CAUSE_NO_COARSE_PASS);
  endtask

  task automatic case_offsets(input string name, input integer rise, input integer fall,
                              input integer clock_rise, input integer clock_fall);
    default_lane();
    load_windows({windows_root, "/ss"});
    lane.offset[0] = rise;
    lane.offset[1] = fall;
    lane.offset[2] = clock_rise;
    lane.offset[3] = clock_fall;
    reset_lane(0, 900, 300);
    expect_trained(name, 0);
  endtask

  // first and last passing code of each detector's file window
  integer file_low [4];
  integer file_high [4];
  integer shift [2];

  task automatic file_windows();
    for (int k = 0; k < 4; k++) begin
      file_low[k]  = -1;
      file_high[k] = -1;
      for (int c = 0; c < 64; c++)
        if (lane.status[k][c] == 0) begin
          if (file_low[k] < 0)
            file_low[k] = c;
          file_high[k] = c;
        end
    end
  endtask

  // offsets of opposite sign that leave each pair's windows overlapping by 10 codes, under the floor
  task automatic case_opposite_offsets();
    integer overlap;
    default_lane();
    load_windows({windows_root, "/ss"});
    file_windows();
    for (int pair = 0; pair < 2; pair++) begin
      integer rise, fall;
      rise = 2 * pair;
      fall = 2 * pair + 1;
      overlap = (file_high[rise] < file_high[fall] ? file_high[rise] : file_high[fall])
              - (file_low[rise] > file_low[fall] ? file_low[rise] : file_low[fall]) + 1;
      shift[pair] = (overlap - 10 + 1) / 2;
      if (shift[pair] > file_low[rise] - 1)
        shift[pair] = file_low[rise] - 1;
      if (shift[pair] > 62 - file_high[fall])
        shift[pair] = 62 - file_high[fall];
    end
    lane.offset[0] = shift[0];
    lane.offset[1] = -shift[0];
    lane.offset[2] = -shift[1];
    lane.offset[3] = shift[1];
    reset_lane(0, 900, 300);
    expect_trained($sformatf("opposite_offsets_in_pairs %0d %0d %0d %0d (finding 13)",
                             shift[0], -shift[0], -shift[1], shift[1]), 0);
  endtask

  // an offset that carries the data rise window onto code 0, so its lower edge is never found
  task automatic case_offset_past_range();
    default_lane();
    load_windows({windows_root, "/ss"});
    file_windows();
    lane.offset[0] = file_low[0];
    reset_lane(0, 0, 0);
    expect_timeout($sformatf("offset_past_code_0 %0d (second review 3)", file_low[0]), DET_EDGES_FALL, CAUSE_EDGE_MISSING);
  endtask

  task automatic case_pair_above();
    default_lane();
    load_windows({windows_root, "/tt"});
    lane.offset[0] = 90;
    lane.offset[1] = 90;
    reset_lane(0, 0, 0);
    expect_timeout("pair_above_every_pulse (finding 13)", DET_COARSE, CAUSE_NO_COARSE_PASS);
  endtask

  task automatic case_checker();
    integer words;
    integer clean, stuck, clean_words, stuck_words, waited;
    string  reason;
    reason = "";
    default_lane();
    load_windows({windows_root, "/tt"});
    reset_lane(0, 0, 0);
    train(words);
    if (!trained)
      reason = " not trained;";
    else
      count_training("clean_prbs_and_line_at_zero", words, reason);
    clean = 0; clean_words = 0; waited = 0;
    while (clean_words < CHECK_WORDS && waited < 2 * CHECK_WORDS) begin
      @(posedge ref_clk);
      waited = waited + 1;
      if (rx_word_valid) begin
        clean       = clean + rx.word_errors;
        clean_words = clean_words + 1;
      end
    end
    lane.stuck_zero = 1;
    repeat (16) @(posedge ref_clk);
    stuck = 0; stuck_words = 0; waited = 0;
    while (stuck_words < 32 && waited < 64) begin
      @(posedge ref_clk);
      waited = waited + 1;
      if (rx_word_valid) begin
        stuck       = stuck + rx.word_errors;
        stuck_words = stuck_words + 1;
      end
    end
    lane.stuck_zero = 0;
    $display("  clean line %0d errors in %0d words, line at 0 %0d errors in %0d words",
             clean, clean_words, stuck, stuck_words);
    if (clean_words < CHECK_WORDS || clean != 0)
      reason = {reason, $sformatf(" clean line: %0d errors in %0d words;", clean, clean_words)};
    if (stuck_words < 32 || stuck < 32 * 16 - 16)
      reason = {reason, $sformatf(" line at 0: %0d errors in %0d words;", stuck, stuck_words)};
    report("clean_prbs_and_line_at_zero (second review 2, finding 12)", reason);
  endtask

  // word clocks from a change at the sampler to the first word at the checker that shows it
  task automatic case_in_flight();
    integer words, waited;
    string  reason;
    reason = "";
    default_lane();
    load_windows({windows_root, "/tt"});
    reset_lane(0, 0, 0);
    train(words);
    repeat (40) @(posedge ref_clk);
    zero_line_delay(waited);
    $display("  a line held at 0 shows at the checker after %0d word clocks", waited);
    if (!trained)
      reason = " not trained;";
    else
      count_training("words_in_flight", words, reason);
    if (waited > rx.sequencer.DATA_LEAD - 2)
      reason = {reason, $sformatf(" %0d word clocks in flight, more than the %0d a data trial waits less 2;",
                                  waited, rx.sequencer.DATA_LEAD)};
    report("words_in_flight (finding 10)", reason);
  endtask

  task automatic case_strobe_phases(input string corner);
    integer period, width;
    default_lane();
    load_windows({windows_root, "/", corner});
    strobe_shape(period, width);
    if (period < 16 || width < 8) begin
      report($sformatf("strobe_phase_%s (second review 4, findings 14, 15)", corner),
             $sformatf(" no two whole strobe windows in the %s file (period %0d, width %0d)", corner, period, width));
      return;
    end
    for (int phase = 0; phase < 8; phase++) begin
      default_lane();
      load_windows({windows_root, "/", corner});
      strobe_periodic(period, width, phase * period / 8);
      reset_lane(0, 500, 0);
      expect_trained($sformatf("strobe_phase_%s_%0d_of_8 (period %0d, width %0d; second review 4, findings 14, 15)",
                               corner, phase, period, width), 0);
    end
  endtask

  task automatic case_narrow_strobe();
    default_lane();
    load_windows({windows_root, "/ss"});
    strobe_window(52, 60);
    reset_lane(0, 0, 0);
    expect_trained("narrow_strobe_one_coarse_code (second review 5)", 0);
    // The coarse strobe scan steps 4 codes, so codes 49 to 55 hold coarse code 52 and train, and
    // only a window of 3 codes can lie between two coarse codes.
    default_lane();
    load_windows({windows_root, "/ss"});
    strobe_window(49, 55);
    reset_lane(0, 0, 0);
    expect_trained("narrow_strobe_over_one_coarse_code (second review 5, finding 40)", 0);
    default_lane();
    load_windows({windows_root, "/ss"});
    strobe_window(49, 51);
    reset_lane(0, 0, 0);
    expect_timeout("narrow_strobe_between_coarse_codes (second review 5, finding 40)", STROBE_COARSE, CAUSE_NO_STROBE_RUN);
  endtask

  task automatic case_reversed();
    integer words;
    string  reason;
    reason = "";
    default_lane();
    load_windows({windows_root, "/tt"});
    lane.reversed = 1;
    reset_lane(0, 0, 0);
    train(words);
    $display("  reversed: %s", status_text());
    if (trained) begin
      lane.reversed = 1;
      check_words(reason);
    end else if (!timed_out) begin
      reason = " neither trained nor timed out;";
    end
    report("reversed_bit_order (finding 9)", reason);
  endtask

  task automatic case_resets();
    default_lane();
    load_windows({windows_root, "/tt"});
    reset_lane(37 * 125 + 60, 0, 700);
    expect_trained("tx_reset_after_rx (findings 2, 7)", 1);
    default_lane();
    load_windows({windows_root, "/tt"});
    reset_lane(0, 29 * 125 + 40, 1300);
    expect_trained("rx_reset_after_tx (findings 2, 7)", 1);
  endtask

  task automatic case_fifo_phases();
    for (int phase = 0; phase < 8; phase++) begin
      default_lane();
      load_windows({windows_root, "/tt"});
      reset_lane(0, 125 * phase, phase * WORD_CLOCK / 8);
      expect_trained($sformatf("fifo_ref_phase_%0d_of_8 (finding 1)", phase), 1);
    end
  endtask

  task automatic case_range_ends();
    default_lane();
    load_windows({windows_root, "/tt"});
    detector_window(0, 1, 16);
    detector_window(1, 2, 19);
    detector_window(2, 46, 62);
    detector_window(3, 48, 62);
    reset_lane(0, 0, 0);
    expect_trained("windows_at_range_ends (second review 3, trim review 3)", 0);
    default_lane();
    load_windows({windows_root, "/tt"});
    detector_window(1, 30, 40);
    reset_lane(0, 0, 0);
    expect_timeout("window_under_floor (finding 11)", DET_EDGES_FALL, CAUSE_UNDER_FLOOR);
    default_lane();
    load_windows({windows_root, "/tt"});
    detector_window(2, 40, 63);
    reset_lane(0, 0, 0);
    expect_timeout("window_cut_at_code_63 (trim review 3)", DET_EDGES_FALL, CAUSE_EDGE_MISSING);
  endtask

  // status, codes and edges read over the bus, then retraining with a raised and a restored floor
  task automatic case_registers();
    integer      words;
    integer      first [5];
    logic [15:0] value;
    string       reason;
    reason = "";
    default_lane();
    load_windows({windows_root, "/tt"});
    reset_lane(0, 0, 0);
    train(words);
    if (!trained)
      reason = " not trained;";
    else
      count_training("registers_and_retraining", words, reason);
    bus_read_word(8'h01, value);
    if (value[4] != 1'b1 || value[3:0] != 4'd11)
      reason = {reason, $sformatf(" status %h;", value)};
    for (int k = 0; k < 5; k++) begin
      first[k] = any_code(k);
      bus_read_word(8'h10 + 8'(k), value);
      if (value[6:0] != 7'(first[k]))
        reason = {reason, $sformatf(" code register %0d reads %0d against %0d;", k, value[6:0], first[k])};
      bus_read_word(8'h18 + 8'(k), value);
      if (!value[15] || (int'(value[6:0]) + int'(value[14:8])) / 2 != first[k])
        reason = {reason, $sformatf(" edge register %0d reads %h;", k, value)};
    end
    bus_read_word(8'h03, value);
    if (value != 16'd12)
      reason = {reason, $sformatf(" floor reads %0d;", value)};
    bus_read_word(8'h04, value);
    if (value != 16'(words))
      reason = {reason, $sformatf(" training words read %0d against %0d;", value, words)};
    bus_read_word(8'h26, value);
    if (value[15:7] != '0)
      reason = {reason, $sformatf(" trial register %h, alternation flags set on a healthy lane;", value)};
    bus_read_word(8'h80, value);
    if (value != 16'd0)
      reason = {reason, $sformatf(" reserved address 0x80 reads %h;", value)};

    // a floor above every window must time out
    bus_write_word(8'h03, 16'd40);
    bus_write_word(8'h00, 16'd1);
    repeat (4) @(posedge ref_clk);
    train(words);
    $display("  floor 40: %s", status_text());
    if (!timed_out || rx.sequencer.fail_cause != CAUSE_UNDER_FLOOR)
      reason = {reason, $sformatf(" floor 40: %s;", status_text())};

    // the default floor trains again onto the same codes
    bus_write_word(8'h03, 16'd12);
    bus_write_word(8'h00, 16'd1);
    repeat (4) @(posedge ref_clk);
    train(words);
    $display("  floor 12 again: %s", status_text());
    if (!trained)
      reason = {reason, $sformatf(" retraining: %s;", status_text())};
    else
      count_training("registers_and_retraining", words, reason);
    for (int k = 0; k < 5; k++)
      if (any_code(k) != first[k])
        reason = {reason, $sformatf(" code %0d retrained to %0d from %0d;", k, any_code(k), first[k])};
    check_words(reason);
    report("registers_and_retraining", reason);
  endtask

  task automatic case_slew();
    string reason;
    integer lowest;
    reason = "";
    default_lane();
    load_windows({windows_root, "/tt"});
    reset_lane(0, 0, 0);
    @(posedge ref_clk);
    bus_address    = 8'h14;
    bus_write_data = 16'hFF00;
    bus_write      = 1;
    @(posedge ref_clk);
    repeat (4) @(posedge ref_clk);
    bus_write_data = 16'h8000;
    @(posedge ref_clk);
    bus_write = 0;
    repeat (60) @(posedge ref_clk);
    if (strobe < 7'd60 || strobe > 7'd70)
      reason = $sformatf(" strobe at %0d after 60 word clocks of the override to 0 from 127", strobe);
    repeat (80) @(posedge ref_clk);
    lowest = strobe;
    if (lowest != 0)
      reason = {reason, $sformatf(" strobe at %0d after 140 word clocks", lowest)};
    bus_address    = 8'h14;
    bus_write_data = 16'h0000;
    bus_write      = 1;
    @(posedge ref_clk);
    bus_write = 0;
    report("strobe_override_slew (finding 8)", reason);
  endtask

  // falling detectors of both pairs moved up by shift codes
  task automatic shift_falling(input integer shift);
    lane.offset[1] = -shift;
    lane.offset[3] = -shift;
  endtask

  task automatic case_pair_shifts();
    for (int shift = 14; shift <= 20; shift++) begin
      default_lane();
      load_windows({windows_root, "/ss"});
      shift_falling(shift);
      reset_lane(0, 900, 300);
      expect_trained($sformatf("ss_falling_windows_up_%0d_codes (finding 34)", shift), 0);
    end
  endtask

  // word clocks over pair offsets and strobe phases
  task automatic case_budget();
    integer shifts [6];
    integer period, width;
    shifts = '{-8, -4, 4, 12, 16, 20};
    for (int i = 0; i < 6; i++)
      for (int phase = 1; phase < 8; phase += 2) begin
        default_lane();
        load_windows({windows_root, "/tt"});
        strobe_shape(period, width);
        strobe_periodic(period, width, phase * period / 8);
        shift_falling(shifts[i]);
        reset_lane(0, 900, 300);
        expect_trained($sformatf("budget_tt_falling_up_%0d_strobe_phase_%0d_of_8 (finding 35)", shifts[i], phase), 0);
      end
    for (int phase = 0; phase < 8; phase += 2) begin
      default_lane();
      load_windows({windows_root, "/tt"});
      strobe_shape(period, width);
      strobe_periodic(period, width, phase * period / 8);
      shift_falling(16);
      reset_lane(0, 900, 300);
      expect_trained($sformatf("budget_tt_falling_up_16_strobe_phase_%0d_of_8 (finding 35)", phase), 0);
    end
  endtask

  // retraining after every window has moved up and the strobe windows by strobe_shift codes
  task automatic case_retrain_moved(input integer shift, input integer strobe_shift);
    integer words;
    integer saved [128];
    string  reason;
    reason = "";
    default_lane();
    load_windows({windows_root, "/tt"});
    reset_lane(0, 0, 0);
    train(words);
    $display("  first training: %s", status_text());
    if (!trained)
      reason = " first training failed;";
    else
      count_training("retrain_windows_up", words, reason);
    for (int k = 0; k < 4; k++)
      lane.offset[k] = -shift;
    for (int c = 0; c < 128; c++)
      saved[c] = lane.strobe_status[c];
    for (int c = 0; c < 128; c++)
      lane.strobe_status[c] = c - strobe_shift >= 0 && c - strobe_shift < 128 ? saved[c - strobe_shift] : 1;
    lane.find_upper();
    bus_write_word(8'h00, 16'd1);
    repeat (4) @(posedge ref_clk);
    train(words);
    $display("  retrained: %s", status_text());
    if (!trained) begin
      reason = {reason, " not retrained;"};
    end else begin
      count_training("retrain_windows_up", words, reason);
      check_codes(reason);
      check_words(reason);
    end
    report($sformatf("retrain_windows_up_%0d_strobe_up_%0d (finding 36)", shift, strobe_shift), reason);
  endtask

  // detectors that miss or add one edge in N on the codes next to their windows
  task automatic case_edge_codes(input string corner, input integer run);
    default_lane();
    load_windows({windows_root, "/", corner});
    lane.weak_run = run;
    for (int k = 0; k < 4; k++) begin
      lane.weak_codes[k]  = 2;
      lane.extra_codes[k] = 2;
    end
    reset_lane(0, 900, 300);
    expect_trained($sformatf("%s_edge_codes_miss_after_run_of_%0d_and_add_after_run_of_5 (finding 37)", corner, run), 0);
  endtask

  // Detectors that miss or add exactly one edge per trial on the two codes next to their windows keep
  // their counts in bound and within one of the partner's, so only the alternation flag fails them.
  task automatic case_one_edge_codes(input string corner);
    string name;
    default_lane();
    load_windows({windows_root, "/", corner});
    for (int k = 0; k < 4; k++) begin
      lane.once_miss_codes[k]  = 2;
      lane.once_extra_codes[k] = k < 2 ? 2 : 0;
    end
    reset_lane(0, 900, 300);
    name = $sformatf("%s_one_edge_codes_miss_or_add_one_per_trial (finding 37)", corner);
    alternation_required = 1;
    expect_trained(name, 0);
  endtask

  task automatic case_clock_edge_codes(input integer every);
    default_lane();
    load_windows({windows_root, "/tt"});
    lane.clock_every = every;
    lane.weak_codes[2] = 2;
    lane.weak_codes[3] = 2;
    reset_lane(0, 900, 300);
    expect_trained($sformatf("tt_clock_edge_codes_miss_1_in_%0d (finding 37)", every), 0);
  endtask

  // the lowest codes of the data rise window close the eye at the sampler; only its edge moves
  task automatic case_recheck_alone();
    integer words, low, high, fall_centre;
    logic [15:0] value;
    string  reason;
    reason = "";
    default_lane();
    load_windows({windows_root, "/tt"});
    lane.sampler_low_codes[0] = 3;
    reset_lane(0, 0, 0);
    train(words);
    $display("  sampler fails on the lowest 3 data rise codes: %s", status_text());
    file_windows();
    low         = file_low[0] + 3;
    high        = file_high[0];
    fall_centre = (file_low[1] + file_high[1]) / 2;
    if (!trained)
      reason = " not trained;";
    else
      count_training("recheck_moves_only_the_failing_detector", words, reason);
    if (thr_data_rise != (low + high) / 2)
      reason = {reason, $sformatf(" data rise at %0d, expected %0d;", thr_data_rise, (low + high) / 2)};
    if (thr_data_fall != fall_centre)
      reason = {reason, $sformatf(" data fall at %0d, expected %0d;", thr_data_fall, fall_centre)};
    bus_read_word(8'h19, value);
    if (value[6:0] != 7'(file_low[1]) || value[14:8] != 7'(file_high[1]))
      reason = {reason, $sformatf(" data fall edges %0d to %0d, window %0d to %0d;",
                                  value[6:0], value[14:8], file_low[1], file_high[1])};
    bus_read_word(8'h18, value);
    if (value[6:0] != 7'(low))
      reason = {reason, $sformatf(" data rise lower edge %0d, expected %0d;", value[6:0], low)};
    if (trained)
      check_words(reason);
    report("recheck_moves_only_the_failing_detector (finding 38)", reason);
  endtask

  // demultiplexer latency at both ends of its range and four reference phases
  task automatic case_latency(input integer latency, input integer phase);
    integer words, waited;
    string  reason;
    reason = "";
    default_lane();
    lane.demux_delay = latency;
    load_windows({windows_root, "/tt"});
    reset_lane(0, 125 * phase, phase * WORD_CLOCK / 8);
    train(words);
    $display("  demux latency %0d ps, ref phase %0d of 8: %s", latency, phase, status_text());
    if (!trained) begin
      reason = " not trained;";
    end else begin
      count_training($sformatf("demux_latency_%0d_ps_ref_phase_%0d_of_8", latency, phase), words, reason);
      check_codes(reason);
      check_words(reason);
    end
    repeat (40) @(posedge ref_clk);
    zero_line_delay(waited);
    $display("    a line held at 0 shows at the checker after %0d word clocks", waited);
    if (waited > rx.sequencer.DATA_LEAD - 2)
      reason = {reason, $sformatf(" %0d word clocks in flight, more than %0d;", waited, rx.sequencer.DATA_LEAD - 2)};
    report($sformatf("demux_latency_%0d_ps_ref_phase_%0d_of_8 (finding 39)", latency, phase), reason);
  endtask

  // a failing band of band codes between strobe eyes 57 codes apart at ff
  task automatic case_fail_band(input integer band, input integer phase);
    default_lane();
    load_windows({windows_root, "/ff"});
    strobe_periodic(57, 57 - band, phase);
    reset_lane(0, 500, 0);
    expect_trained($sformatf("ff_strobe_band_of_%0d_codes_at_phase_%0d (finding 40)", band, phase), 0);
  endtask

  // the forwarded clock dies after TRAINED
  task automatic case_dead_clock();
    integer words;
    logic [15:0] value;
    string  reason;
    reason = "";
    default_lane();
    load_windows({windows_root, "/tt"});
    reset_lane(0, 0, 0);
    train(words);
    if (!trained)
      reason = " not trained;";
    else
      count_training("dead_forwarded_clock_after_trained", words, reason);
    repeat (40) @(posedge ref_clk);
    bus_read_word(8'h01, value);
    if (value[6] || !value[4])
      reason = {reason, $sformatf(" status %h with the clock running;", value)};
    lane.offset[2] = 64;
    lane.offset[3] = 64;
    repeat (40) @(posedge ref_clk);
    lane.offset[2] = 0;
    lane.offset[3] = 0;
    repeat (40) @(posedge ref_clk);
    bus_read_word(8'h01, value);
    $display("  forwarded clock dead for 40 word clocks: status %h, %s", value, status_text());
    if (value[4] || !value[5] || !value[6] || value[11:8] != 4'(TRAINED_STEP)
        || (value[15:12] != 4'(CAUSE_CLOCK_LOST) && value[15:12] != 4'(CAUSE_FIFO_FAULT)))
      reason = {reason, $sformatf(" status %h after the clock died;", value)};
    bus_write_word(8'h00, 16'd1);
    repeat (4) @(posedge ref_clk);
    bus_read_word(8'h01, value);
    if (value[6])
      reason = {reason, " lost bit still set after a training request;"};
    train(words);
    if (!trained)
      reason = {reason, $sformatf(" retraining: %s;", status_text())};
    else
      count_training("dead_forwarded_clock_after_trained", words, reason);
    report("dead_forwarded_clock_after_trained (finding 42)", reason);
  endtask

  // a training request while the TX sends nothing on either lane, then one after the TX starts
  task automatic case_late_tx();
    integer words;
    string  reason;
    reason = "";
    default_lane();
    load_windows({windows_root, "/tt"});
    lane.tx_silent = 1;
    reset_lane(1200 * WORD_CLOCK, 0, 0);
    train(words);
    $display("  TX started after the coarse scan: %s", status_text());
    if (!timed_out || rx.sequencer.fail_step != DET_COARSE || rx.sequencer.fail_cause != CAUSE_NO_PULSES)
      reason = {reason, $sformatf(" %s, expected step %0d cause %0d;", status_text(), DET_COARSE, CAUSE_NO_PULSES)};
    wait (tx_rst_n);
    lane.tx_silent = 0;
    repeat (40) @(posedge ref_clk);
    bus_write_word(8'h00, 16'd1);
    repeat (4) @(posedge ref_clk);
    train(words);
    $display("  training requested after the TX start: %s", status_text());
    if (!trained) begin
      reason = {reason, " not trained after the TX start;"};
    end else begin
      count_training("training_before_tx_start", words, reason);
      check_codes(reason);
      check_words(reason);
    end
    report("training_before_tx_start (finding 43)", reason);
  endtask

  // Every detector window 16 codes up at the RX reset release, decaying like the bias hold's RC
  // charge to under half a code after 121 word clocks. The first coarse count must see the settled
  // windows, where a count without the start-up wait saw them 7 codes up, and training must end on
  // their centres. A code below its window keeps its own count in bound in this stand-in, so the
  // shift alone leaves no known fail and does not move the trained codes.
  task automatic case_settling();
    default_lane();
    load_windows({windows_root, "/ss"});
    lane.settle_codes = 16;
    lane.settle_tau   = 35.0;
    settle_required   = 1;
    reset_lane(0, 0, 0);
    expect_trained("ss_windows_settling_from_16_codes_up_at_reset (finding 45)", 0);
  endtask

  // A code at a window's centre whose toggle misses or adds one pulse a trial while the latch takes
  // every pulse, so only the pair rule sees it. No scan or search tries that code, and the
  // confirming trial during alignment and its retry must stop training with the pair's detectors named.
  task automatic case_hole(input string corner, input integer k, input bit adds, input string finding);
    integer words, centre;
    string  name, reason, action;
    string  names [4];
    names  = '{"data_rise", "data_fall", "clock_rise", "clock_fall"};
    action = "misses";
    if (adds)
      action = "adds";
    reason = "";
    default_lane();
    load_windows({windows_root, "/", corner});
    lane.find_upper();
    centre = detector_centre(k);
    name   = $sformatf("%s_%s_%s_a_pulse_at_its_centre_code_%0d (%s)", corner, names[k], action, centre, finding);
    lane.hole_code[k] = centre;
    lane.hole_adds[k] = adds;
    reset_lane(0, 0, 0);
    train(words);
    $display("  %s: %s, failing codes %b, %0d confirming trials", name, status_text(), rx.sequencer.fail_codes,
             confirm_trials);
    if (centre % rx.sequencer.DET_STRIDE == 0)
      reason = {reason, $sformatf(" centre %0d is a coarse code;", centre)};
    if (!timed_out)
      reason = {reason, trained ? " trained;" : " neither trained nor timed out;"};
    else if (rx.sequencer.fail_step != ALIGN_STEP || rx.sequencer.fail_cause != CAUSE_CONFIRM)
      reason = {reason, $sformatf(" step %0d cause %0d, expected step %0d cause %0d;",
                                  rx.sequencer.fail_step, rx.sequencer.fail_cause, ALIGN_STEP, CAUSE_CONFIRM)};
    else if (rx.sequencer.fail_codes != (k < 2 ? 5'b00011 : 5'b01100))
      reason = {reason, $sformatf(" failing codes %b;", rx.sequencer.fail_codes)};
    if (code_out(k) != centre)
      reason = {reason, $sformatf(" detector at %0d, not on the centre;", code_out(k))};
    if (confirm_trials != 2)
      reason = {reason, $sformatf(" %0d confirming trials, expected 2;", confirm_trials)};
    report(name, reason);
  endtask

  // A burst of 16 word clocks of sampler errors as the coarse strobe sweep reaches a code of the ff
  // window (46 to 92), which fails two coarse codes that pass without it.
  task automatic case_burst(input string where, input integer code);
    default_lane();
    load_windows({windows_root, "/ff"});
    burst_code     = code;
    burst_required = 1;
    reset_lane(0, 0, 0);
    expect_trained($sformatf("ff_burst_of_16_word_clocks_from_coarse_strobe_code_%0d_%s (finding 47)", code, where), 0);
  endtask

  // A burst of 16 word clocks in which every toggle misses one pulse in 8 while the NRZ latches take
  // every pulse, over the counts of the first confirming trial, which fails both pairs' bounds. The
  // retry must pass and the lane train onto the window centres.
  task automatic case_confirm_burst(input string corner);
    default_lane();
    load_windows({windows_root, "/", corner});
    confirm_burst          = 1;
    confirm_burst_required = 1;
    reset_lane(0, 0, 0);
    expect_trained($sformatf("%s_toggle_burst_of_16_word_clocks_on_the_confirming_trial (finding 54)", corner), 0);
  endtask

  function automatic bit off_range(input integer rise, input integer fall, input integer strobe_code);
    return rise < 0 || rise > 63 || fall < 0 || fall > 63 || strobe_code > 127;
  endfunction

  // count the stand-in must give at a BIST point: full off the code range or outside a window
  function automatic integer expected_count(input integer rise, input integer fall, input integer strobe_code);
    if (off_range(rise, fall, strobe_code))
      return MAP_FULL;
    if (lane.status[0][rise] != 0 || lane.status[1][fall] != 0 || lane.strobe_status[strobe_code] != 0)
      return MAP_FULL;
    return 0;
  endfunction

  // Start a BIST sweep, then return the stand-in to its windows and slip the lane's byte boundary by a
  // bit while the codes return, and check the status and the step order after the request.
  task automatic run_bist(inout string reason);
    integer      waited;
    logic [15:0] value;
    bist_points     = 0;
    bist_step_count = 0;
    bus_write_word(8'h00, 16'd2);
    waited = 0;
    while (rx.sequencer.step != BIST_RESTORE && !timed_out && waited < BIST_LIMIT) begin
      @(posedge ref_clk);
      waited = waited + 1;
    end
    lane.map_answers = 0;
    lane.slip_bits   = 1;
    while (!trained && !timed_out && waited < BIST_LIMIT) begin
      @(posedge ref_clk);
      waited = waited + 1;
    end
    repeat (4) @(posedge ref_clk);
    $display("  BIST and realignment took %0d word clocks, %0d points measured: %s", waited, bist_points, status_text());
    bist_step_count = -1;

    bus_read_word(8'h01, value);
    if (!value[7] || !value[4] || value[3:0] != 4'(TRAINED_STEP))
      reason = {reason, $sformatf(" status %h after BIST;", value)};
    if (!(bist_steps[0] == BIST_SWEEP && bist_steps[1] == BIST_RESTORE && bist_steps[2] == ALIGN_STEP
          && bist_steps[3] == TRAINED_STEP))
      reason = {reason, $sformatf(" steps %0d %0d %0d %0d after the request, expected %0d %0d %0d %0d;",
                                  bist_steps[0], bist_steps[1], bist_steps[2], bist_steps[3],
                                  BIST_SWEEP, BIST_RESTORE, ALIGN_STEP, TRAINED_STEP)};
  endtask

  // BIST after training: the map read back through the registers against the windows, the order of
  // the points, the settling before each count, the trained codes afterwards and the new alignment.
  // The stand-in flips 1 bit in 8 at random outside a window, which gave at least 31 errors in 16
  // words, so a point outside its windows must read 15 there. Under 16 words it need only read above 0.
  task automatic case_bist(input string corner, input integer dwell, input integer first,
                           input integer data_step, input integer strobe_step, input bit early_request);
    integer      words, measured, wrong_points, wrong_order, short_settle, full_points;
    integer      trained_codes [5];
    integer      expected [MAP_POINTS];
    bit          partial [MAP_POINTS];
    integer      read_map [MAP_POINTS];
    logic [15:0] value, grid;
    string       name, reason, line;
    name   = $sformatf("bist_map_%s_dwell_%0d_offsets_from_%0d_by_%0d_strobe_by_%0d (finding 8)",
                       corner, dwell, first, data_step, strobe_step);
    reason = "";
    default_lane();
    load_windows({windows_root, "/", corner});
    reset_lane(0, 0, 0);

    // a BIST request during training must be ignored
    bist_step_count = -1;
    if (early_request) begin
      repeat (300) @(posedge ref_clk);
      bus_write_word(8'h00, 16'd2);
    end
    train(words);
    $display("  %s: trained: %s", name, status_text());
    if (!trained) begin
      report(name, " not trained;");
      return;
    end
    count_training(name, words, reason);
    check_codes(reason);
    for (int k = 0; k < 5; k++)
      trained_codes[k] = any_code(k);

    // grid and dwell through the registers
    grid = {4'(strobe_step), 1'b0, 3'(data_step), 2'b00, 6'(first)};
    bus_write_word(8'h30, 16'(dwell));
    bus_write_word(8'h31, grid);
    bus_read_word(8'h30, value);
    if (value != 16'(dwell))
      reason = {reason, $sformatf(" dwell reads %0d;", value)};
    bus_read_word(8'h31, value);
    if (value != grid)
      reason = {reason, $sformatf(" grid reads %h against %h;", value, grid)};

    run_bist(reason);
    for (int k = 0; k < 5; k++)
      if (any_code(k) != trained_codes[k])
        reason = {reason, $sformatf(" code %0d at %0d after BIST, trained %0d;", k, any_code(k), trained_codes[k])};

    // expected map, and the measured points in serpentine order
    measured     = 0;
    wrong_order  = 0;
    short_settle = 0;
    full_points  = 0;
    for (int row = 0; row < MAP_SIDE; row++)
      for (int j = 0; j < MAP_SIDE; j++) begin
        integer column, rise, fall, strobe_code;
        column      = row % 2 == 0 ? j : MAP_SIDE - 1 - j;
        rise        = trained_codes[0] + first + row * data_step;
        fall        = trained_codes[1] + first + row * data_step;
        strobe_code = column * strobe_step;
        expected[row * MAP_SIDE + column] = expected_count(rise, fall, strobe_code);
        partial[row * MAP_SIDE + column]  = dwell < MAP_SIDE && expected[row * MAP_SIDE + column] == MAP_FULL
                                            && !off_range(rise, fall, strobe_code);
        if (expected[row * MAP_SIDE + column] == MAP_FULL)
          full_points = full_points + 1;
        if (!off_range(rise, fall, strobe_code)) begin
          if (measured < bist_points) begin
            if (point_rise[measured] != rise || point_fall[measured] != fall || point_strobe[measured] != strobe_code) begin
              if (wrong_order < 4)
                $display("    point %0d at codes %0d %0d %0d, expected %0d %0d %0d", measured,
                         point_rise[measured], point_fall[measured], point_strobe[measured], rise, fall, strobe_code);
              wrong_order = wrong_order + 1;
            end
            if (point_age[measured] < COUNT_LEAD + dwell - 1)
              short_settle = short_settle + 1;
          end
          measured = measured + 1;
        end
      end
    if (bist_points != measured)
      reason = {reason, $sformatf(" %0d points measured, expected %0d;", bist_points, measured)};
    if (wrong_order != 0)
      reason = {reason, $sformatf(" %0d points out of serpentine order;", wrong_order)};
    if (short_settle != 0)
      reason = {reason, $sformatf(" %0d counts started under %0d word clocks after their codes;", short_settle, COUNT_LEAD)};

    // map through the point address and data registers
    wrong_points = 0;
    for (int point = 0; point < MAP_POINTS; point++) begin
      bus_write_word(8'h32, 16'(point));
      bus_read_word(8'h33, value);
      read_map[point] = value;
      if ($isunknown(value) || (partial[point] ? value == 16'd0 || value > 16'(MAP_FULL)
                                               : value != 16'(expected[point]))) begin
        if (wrong_points < 4)
          $display("    point %0d (row %0d, column %0d) reads %0d, expected %0d", point,
                   point / MAP_SIDE, point % MAP_SIDE, value, expected[point]);
        wrong_points = wrong_points + 1;
      end
    end
    for (int row = 0; row < MAP_SIDE; row++) begin
      line = "";
      for (int column = 0; column < MAP_SIDE; column++)
        line = {line, $sformatf("%h", 4'(read_map[row * MAP_SIDE + column]))};
      $display("    offset %3d: %s", first + row * data_step, line);
    end
    $display("    %0d of %0d points full, %0d read wrong", full_points, MAP_POINTS, wrong_points);
    if (wrong_points != 0)
      reason = {reason, $sformatf(" %0d map points differ from the windows;", wrong_points)};

    check_words(reason);
    report(name, reason);
  endtask

  // BIST at ss against the model's margin map. The stand-in answers every grid point from the map's
  // verdicts, so the map read back must hold 0 exactly where the model passes and a count elsewhere.
  task automatic case_bist_margin_map();
    integer      words, wrong_points, pass_points, off_points;
    integer      trained_codes [5];
    logic [7:0]  table_raw [3 + MAP_POINTS];
    logic [15:0] value;
    string       name, reason, path, line;
    name   = "bist_margin_map_ss (finding 8)";
    reason = "";
    default_lane();
    load_windows({windows_root, "/ss"});

    // read the table of the ss map
    path = {maps_root, "/ss.txt"};
    for (int i = 0; i < 3 + MAP_POINTS; i++)
      table_raw[i] = 8'bx;
    if (maps_root.len() != 0)
      $readmemh(path, table_raw);
    for (int i = 0; i < 3 + MAP_POINTS; i++)
      if ($isunknown(table_raw[i]) || (i >= 3 && table_raw[i] > 8'd1)) begin
        report(name, $sformatf(" the map table %s is missing or garbled at value %0d;", path, i));
        return;
      end
    pass_points = 0;
    for (int point = 0; point < MAP_POINTS; point++) begin
      lane.map_pass[point / MAP_SIDE][point % MAP_SIDE] = table_raw[3 + point][0];
      pass_points = pass_points + table_raw[3 + point][0];
    end
    for (int k = 0; k < 3; k++)
      lane.map_codes[k] = table_raw[k];

    // train on the ss windows, which must give the map's trained codes
    reset_lane(0, 0, 0);
    train(words);
    $display("  %s: trained: %s", name, status_text());
    if (!trained) begin
      report(name, " not trained;");
      return;
    end
    count_training(name, words, reason);
    check_codes(reason);
    for (int k = 0; k < 5; k++)
      trained_codes[k] = any_code(k);

    // The BIST rows count from the logic's trained codes and the map's rows from the model's, so the
    // offsets match only when both trainings agree. The strobe columns are codes on both sides.
    if (trained_codes[0] != lane.map_codes[0] || trained_codes[1] != lane.map_codes[1]
        || trained_codes[4] != lane.map_codes[2])
      reason = {reason, $sformatf(" trained codes %0d %0d %0d, the map's %0d %0d %0d;", trained_codes[0],
                                  trained_codes[1], trained_codes[4], lane.map_codes[0], lane.map_codes[1],
                                  lane.map_codes[2])};

    // reset grid and dwell, answered from the table
    bus_write_word(8'h30, 16'd16);
    bus_write_word(8'h31, {4'd8, 1'b0, 3'd2, 2'b00, 6'(-16)});
    lane.map_answers = 1;

    run_bist(reason);
    for (int k = 0; k < 5; k++)
      if (any_code(k) != trained_codes[k])
        reason = {reason, $sformatf(" code %0d at %0d after BIST, trained %0d;", k, any_code(k), trained_codes[k])};

    // zero counts exactly at the map's passing points
    wrong_points = 0;
    off_points   = 0;
    for (int point = 0; point < MAP_POINTS; point++) begin
      bus_write_word(8'h32, 16'(point));
      bus_read_word(8'h33, value);
      if (off_range(trained_codes[0] - 16 + 2 * (point / MAP_SIDE), trained_codes[1] - 16 + 2 * (point / MAP_SIDE),
                    8 * (point % MAP_SIDE)))
        off_points = off_points + 1;
      if ($isunknown(value) || value > 16'(MAP_FULL)
          || (lane.map_pass[point / MAP_SIDE][point % MAP_SIDE] ? value != 16'd0 : value == 16'd0)) begin
        if (wrong_points < 4)
          $display("    point %0d (row %0d, column %0d) reads %0d, the map %s it", point, point / MAP_SIDE,
                   point % MAP_SIDE, value, lane.map_pass[point / MAP_SIDE][point % MAP_SIDE] ? "passes" : "fails");
        wrong_points = wrong_points + 1;
      end
      if (point % MAP_SIDE == 0)
        line = "";
      line = {line, $sformatf("%h", value[3:0])};
      if (point % MAP_SIDE == MAP_SIDE - 1)
        $display("    offset %3d: %s", -16 + 2 * (point / MAP_SIDE), line);
    end
    $display("    %0d of %0d points pass on the map, %0d off the code range, %0d read wrong", pass_points,
             MAP_POINTS, off_points, wrong_points);
    if (wrong_points != 0)
      reason = {reason, $sformatf(" %0d map points disagree with the margin map;", wrong_points)};

    check_words(reason);
    report(name, reason);
  endtask

  // one training run for the model and lane benches
  task automatic case_single();
    integer words;
    string  folder, trace_path;
    if (!$value$plusargs("windows=%s", folder)) begin
      $display("RESULT error=no windows folder");
      return;
    end
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      $fdisplay(trace, "word_clock,step,thr_data_rise,thr_data_fall,thr_clk_rise,thr_clk_fall,strobe,count_data_rise,count_data_fall,count_clk_rise,count_clk_fall,rx_edges,errors,words");
    end
    default_lane();
    load_windows(folder);
    if (file_error) begin
      $display("RESULT error=a window file in %s is missing or garbled", folder);
      return;
    end
    reset_lane(0, 0, 0);
    train(words);
    if (trace != 0)
      $fclose(trace);
    $display("RESULT trained=%0d timeout=%0d train_words=%0d thr_data_rise=%0d thr_data_fall=%0d thr_clk_rise=%0d thr_clk_fall=%0d strobe=%0d state=%0d step=%0d cause=%0d slew_violations=%0d",
             trained, timed_out, words, thr_data_rise, thr_data_fall, thr_clk_rise, thr_clk_fall, strobe,
             rx.sequencer.step, rx.sequencer.fail_step, rx.sequencer.fail_cause, slew_violations);
  endtask

  initial begin
    cases          = 0;
    failures       = 0;
    step_log       = 0;
    logged_step    = 0;
    step_start     = 0;
    worst_words    = 0;
    worst_case     = "none";
    reset_unknowns = -1;
    trace          = 0;
    data_in        = 0;
    strobe_before  = 0;
    slew_violations = 0;
    bist_points     = 0;
    bist_step_count = -1;
    code_age        = 0;
    codes_before    = 0;
    step_before     = 0;
    if (!$value$plusargs("case=%s", case_name))
      case_name = "all";
    if (case_name == "train") begin
      case_single();
      $finish;
    end
    if (!$value$plusargs("cases=%s", windows_root)) begin
      $display("FAIL bench: no +cases folder of window files");
      $display("failures = 1");
      $finish;
    end

    if (!$value$plusargs("only=%s", only))
      only = "";
    if (!$value$plusargs("maps=%s", maps_root))
      maps_root = "";
    if (chosen("reset")) case_reset();
    if (chosen("model")) case_model("tt", "findings 3, 4, 10");
    if (chosen("model")) case_model("ss", "findings 3, 4, 10");
    if (chosen("model")) case_model("ff", "findings 3, 4, 10");
    if (chosen("weak")) case_weak();
    if (chosen("offsets")) case_offsets("unequal_offsets (second review 1)", 3, -2, 2, -1);
    if (chosen("offsets")) case_offset_past_range();
    if (chosen("offsets")) case_opposite_offsets();
    if (chosen("above")) case_pair_above();
    if (chosen("checker")) case_checker();
    if (chosen("checker")) case_in_flight();
    if (chosen("strobe_ss")) case_strobe_phases("ss");
    if (chosen("strobe_ff")) case_strobe_phases("ff");
    if (chosen("narrow")) case_narrow_strobe();
    if (chosen("reversed")) case_reversed();
    if (chosen("resets")) case_resets();
    if (chosen("fifo")) case_fifo_phases();
    if (chosen("ends")) case_range_ends();
    if (chosen("slew")) case_slew();
    if (chosen("registers")) case_registers();
    if (chosen("shifts")) case_pair_shifts();
    if (chosen("budget")) case_budget();
    if (chosen("retrain")) case_retrain_moved(4, 0);
    if (chosen("retrain")) case_retrain_moved(8, 6);
    if (chosen("edge_codes")) case_edge_codes("tt", 4);
    if (chosen("edge_codes")) case_edge_codes("ss", 4);
    if (chosen("edge_codes")) case_clock_edge_codes(16);
    if (chosen("one_edge")) case_one_edge_codes("tt");
    if (chosen("one_edge")) case_one_edge_codes("ss");
    if (chosen("one_edge")) case_one_edge_codes("ff");
    if (chosen("recheck")) case_recheck_alone();
    for (int phase = 0; phase < 8; phase += 2) begin
      if (chosen("latency")) case_latency(1000, phase);
      if (chosen("latency")) case_latency(1500, phase);
    end
    for (int band = 4; band <= 8; band++)
      for (int phase = 0; phase < 57; phase += 9)
        if (chosen("band")) case_fail_band(band, phase);
    if (chosen("dead")) case_dead_clock();
    if (chosen("late_tx")) case_late_tx();
    if (chosen("bist")) case_bist("tt", 16, -16, 2, 8, 0);
    if (chosen("bist")) case_bist("ss", 16, -16, 2, 8, 0);
    if (chosen("bist")) case_bist("ff", 16, -16, 2, 8, 0);
    if (chosen("bist")) case_bist("ss", 8, -30, 4, 9, 1);
    if (chosen("bist_map")) case_bist_margin_map();
    if (chosen("settling")) case_settling();
    if (chosen("hole")) case_hole("tt", 0, 1, "finding 46");
    if (chosen("hole")) case_hole("tt", 3, 0, "finding 46");
    if (chosen("burst")) case_burst("at_the_lower_edge", 48);
    if (chosen("burst")) case_burst("in_the_middle", 68);
    if (chosen("confirm")) case_confirm_burst("tt");
    if (chosen("confirm")) case_confirm_burst("ss");
    if (chosen("confirm")) case_confirm_burst("ff");
    if (chosen("confirm")) case_hole("ss", 1, 0, "finding 54");

    $display("  most word clocks: %0d in %s", worst_words, worst_case);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("train_words_worst = %0d", worst_words);
    $finish;
  end

endmodule
