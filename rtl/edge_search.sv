// Window edge search

module edge_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       load_up,
  input  logic [6:0] load_pass,
  input  logic [6:0] load_fail,
  input  logic       load_fail_known,
  input  logic       load_soft,
  input  logic [6:0] load_first,
  input  logic       load_first_valid,
  input  logic [2:0] load_step,
  input  logic [6:0] limit,
  input  logic       result,
  input  logic       result_pass,
  output logic [6:0] probe,
  output logic       done,
  output logic       found,
  output logic [6:0] edge_code
);

  logic       up, up_next;
  logic [6:0] pass_code, pass_next;
  logic [6:0] fail_code, fail_next;
  logic       known, known_next;
  logic       soft_pass, soft_pass_next;
  logic       soft_fail, soft_fail_next;
  logic [6:0] first_code, first_next;
  logic       first_pending, first_pending_next;
  logic [4:0] step, step_next;
  logic       widen, widen_next;
  logic [6:0] tested;
  logic       retest_pass, retest_fail;
  logic [6:0] pass_inward;

  function automatic logic next_to(logic up_dir, logic [6:0] passing, logic [6:0] failing);
    return up_dir ? failing == passing + 7'd1 : passing == failing + 7'd1;
  endfunction

  // Probe of a state: the first code, a gallop outward while no failing code is known, else the
  // midpoint. Once the search has closed on a soft code, that code is tried again, the failing
  // one first.
  function automatic logic [6:0] probe_of(logic up_dir, logic [6:0] passing, logic [6:0] failing,
                                          logic fail_seen, logic pass_soft, logic fail_soft,
                                          logic first_left, logic [6:0] first, logic [4:0] stride,
                                          logic [6:0] top);
    logic [7:0] sum;
    if (first_left)
      return first;
    if (fail_seen && next_to(up_dir, passing, failing) && fail_soft)
      return failing;
    if (fail_seen && next_to(up_dir, passing, failing) && pass_soft)
      return passing;
    if (fail_seen) begin
      sum = {1'b0, passing} + {1'b0, failing};
      return sum[7:1];
    end
    if (up_dir)
      return ({1'b0, passing} + 8'(stride) > {1'b0, top}) ? top : passing + 7'(stride);
    return (passing > 7'(stride)) ? passing - 7'(stride) : 7'd0;
  endfunction

  // An edge is found when a failing code sits next to a passing one. A soft code comes from a
  // short count, so it must pass or fail a full trial before it may end the search.
  function automatic logic done_of(logic up_dir, logic [6:0] passing, logic [6:0] failing,
                                   logic fail_seen, logic pass_soft, logic fail_soft,
                                   logic first_left, logic [6:0] top);
    if (first_left)
      return 1'b0;
    if (fail_seen)
      return next_to(up_dir, passing, failing) && !pass_soft && !fail_soft;
    return up_dir ? passing == top : passing == 7'd0;
  endfunction

  // Keep the code under test in a register, with whether it retests a soft code. It is the probe
  // of the state a clock earlier, and it keeps a second adder out of the path from a result to
  // the next probe.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tested      <= '0;
      retest_fail <= 1'b0;
      retest_pass <= 1'b0;
    end else begin
      tested      <= probe;
      retest_fail <= known_next && !first_pending_next && next_to(up_next, pass_next, fail_next) && soft_fail_next;
      retest_pass <= known_next && !first_pending_next && next_to(up_next, pass_next, fail_next) && !soft_fail_next
                     && soft_pass_next;
    end
  end

  // next short-count code inside the window, from the registered state
  assign pass_inward = up ? (pass_code > 7'(step) ? pass_code - 7'(step) : 7'd0)
                          : ({1'b0, pass_code} + 8'(step) > {1'b0, limit} ? limit : pass_code + 7'(step));

  always_comb begin
    up_next            = up;
    pass_next          = pass_code;
    fail_next          = fail_code;
    known_next         = known;
    soft_pass_next     = soft_pass;
    soft_fail_next     = soft_fail;
    first_next         = first_code;
    first_pending_next = first_pending;
    step_next          = step;
    widen_next         = widen;
    if (load) begin
      up_next            = load_up;
      pass_next          = load_pass;
      fail_next          = load_fail;
      known_next         = load_fail_known;
      soft_pass_next     = load_soft;
      soft_fail_next     = load_soft;
      first_next         = load_first;
      first_pending_next = load_first_valid;
      step_next          = 5'(load_step);
      widen_next         = load_soft;
    end else if (result) begin
      first_pending_next = 1'b0;

      // A soft failing code that passes no longer bounds the search, which gallops on, doubling
      // its stride after each pass up to 16 codes. A soft passing code that fails becomes the
      // failing code, and the next short-count code inside takes its place.
      if (result_pass) begin
        pass_next      = tested;
        soft_pass_next = 1'b0;
        if (widen && !known && step < 5'd16)
          step_next = step << 1;
        if (retest_fail) begin
          known_next     = 1'b0;
          soft_fail_next = 1'b0;
        end
      end else if (retest_pass) begin
        fail_next = tested;
        pass_next = pass_inward;
      end else begin
        fail_next      = tested;
        known_next     = 1'b1;
        soft_fail_next = 1'b0;
      end
    end
  end

  // outputs describe the state after this cycle's load or result
  assign probe     = probe_of(up_next, pass_next, fail_next, known_next, soft_pass_next, soft_fail_next,
                              first_pending_next, first_next, step_next, limit);
  assign done      = done_of(up_next, pass_next, fail_next, known_next, soft_pass_next, soft_fail_next,
                             first_pending_next, limit);
  assign found     = done && known_next;
  assign edge_code = pass_next;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up            <= 1'b0;
      pass_code     <= '0;
      fail_code     <= '0;
      known         <= 1'b0;
      soft_pass     <= 1'b0;
      soft_fail     <= 1'b0;
      first_code    <= '0;
      first_pending <= 1'b0;
      step          <= 5'd1;
      widen         <= 1'b0;
    end else begin
      up            <= up_next;
      pass_code     <= pass_next;
      fail_code     <= fail_next;
      known         <= known_next;
      soft_pass     <= soft_pass_next;
      soft_fail     <= soft_fail_next;
      first_code    <= first_next;
      first_pending <= first_pending_next;
      step          <= step_next;
      widen         <= widen_next;
    end
  end

endmodule
