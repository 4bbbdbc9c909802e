// Detector alternation flag

module alternation_flag (
  input  logic toggle,
  input  logic partner,
  input  logic rst_n,
  input  logic clear_n,
  output logic flag
);

  logic toggle_b;
  logic partner_at_rise;
  logic partner_at_fall;
  logic flag_rise;
  logic flag_fall;

  // Sample the partner's toggle straight into a flop on both edges of this one, a timing exception.
  // Rising and falling edges of a lane alternate, so in a healthy lane the two pulses of a pair are
  // at least one UI apart and the partner's toggle is steady at every edge of this toggle. A
  // detector that fires out of turn can catch the partner moving, and the sample then settles
  // within the toggle's period, well before the flag reaches its synchroniser in ref_clk.
  assign toggle_b = !toggle;

  always_ff @(posedge toggle or negedge rst_n) begin
    if (!rst_n)
      partner_at_rise <= 1'b0;
    else
      partner_at_rise <= partner;
  end

  always_ff @(posedge toggle_b or negedge rst_n) begin
    if (!rst_n)
      partner_at_fall <= 1'b0;
    else
      partner_at_fall <= partner;
  end

  // Set the flag when two samples in a row agree, so the partner did not move between two moves of
  // this toggle. Each pair of samples is judged at the next move, one move late, which keeps logic
  // off the partner's path.
  always_ff @(posedge toggle or negedge clear_n) begin
    if (!clear_n)
      flag_rise <= 1'b0;
    else if (partner_at_rise == partner_at_fall)
      flag_rise <= 1'b1;
  end

  always_ff @(posedge toggle_b or negedge clear_n) begin
    if (!clear_n)
      flag_fall <= 1'b0;
    else if (partner_at_rise == partner_at_fall)
      flag_fall <= 1'b1;
  end

  assign flag = flag_rise || flag_fall;

endmodule
