// Lane stand-in answering from pass windows

`timescale 1ps / 1ps

module lane_standin (
  input  logic       rx_rst_n,
  input  logic [7:0] tx_word,
  input  logic [5:0] thr_data_rise,
  input  logic [5:0] thr_data_fall,
  input  logic [5:0] thr_clk_rise,
  input  logic [5:0] thr_clk_fall,
  input  logic [6:0] strobe,
  input  logic       clr,
  input  logic       fwd_reset,
  output logic       tx_clk,
  output logic       rx_clk,
  output logic [7:0] rx_byte,
  output logic       tog_data_rise,
  output logic       tog_data_fall,
  output logic       tog_clk_rise,
  output logic       tog_clk_fall,
  output logic       overlap_data,
  output logic       overlap_clk
);

  localparam int UI = 125;
  localparam int TOGGLE_DELAY = 30;
  localparam int HISTORY = 256;
  localparam int NEAR_CODES = 4;
  localparam int MISS_EVERY = 8;
  localparam int EXTRA_EVERY = 32;

  // a detector on a code with status 6 or 7 misses or adds one pulse at this wanted edge after clr
  localparam int ONCE_AT = 40;

  // Demultiplexer latency from the last sampled bit of a byte to rx_byte and its capture edge:
  // the 2 GHz and 1 GHz demux stages and half a cycle to the logic's capture edge.
  localparam int DEMUX_LATENCY = 1250;

  // status of every code: 0 passes, 1 too low, 2 too high; the strobe 0 or 1
  integer status [4][64];
  integer strobe_status [128];
  integer offset [4];
  integer delay_ui;
  integer demux_delay;
  logic   rx_clk_sampled;
  logic [7:0] rx_byte_sampled;

  // codes next to a window that miss or add one edge in N, by pattern
  integer lower [4];
  integer weak_codes [4];
  integer extra_codes [4];
  integer weak_run;
  integer clock_every;
  integer weak_count [4];
  integer sampler_low_codes [4];

  // codes next to a window that miss or add exactly one edge per trial
  integer once_miss_codes [4];
  integer once_extra_codes [4];
  integer since_clear [4];
  bit     once_added [4];
  bit     tx_silent;
  integer slip_bits;
  bit     reversed;
  bit     stuck_zero;

  // windows moved up by settle_codes at the RX reset release, decaying with settle_tau word clocks
  integer settle_codes;
  real    settle_tau;
  integer settle_shift;
  integer settle_start;

  // A hole code moves its detector's toggle once per trial, at the ONCE_AT-th pulse after clr,
  // without touching the NRZ latch: the toggle misses that pulse, or adds one a UI later.
  integer hole_code [4];
  bit     hole_adds [4];
  integer hole_count [4];
  bit     hole_pending [4];

  // sampler errors for burst_left more UIs, whatever the codes
  integer burst_left;

  // every toggle misses one pulse in MISS_EVERY for toggle_burst_left more UIs, while the NRZ latches
  // take every pulse
  integer toggle_burst_left;
  integer toggle_burst_count [4];

  // BIST grid points answered from a margin map table: trained data and strobe codes, 1 where a point passes
  bit     map_answers;
  integer map_codes [3];
  bit     map_pass [16][16];

  integer tick;
  integer upper [4];
  integer misses [4];
  logic [7:0] sending;
  logic   line [HISTORY];
  logic   data_nrz, clock_nrz;
  integer divider;
  logic [7:0] assembling;
  logic [15:0] noise;

  event fire_data_rise, fire_data_fall, fire_clk_rise, fire_clk_fall;

  initial begin
    for (int k = 0; k < 4; k++) begin
      offset[k] = 0;
      for (int c = 0; c < 64; c++)
        status[k][c] = 0;
    end
    for (int c = 0; c < 128; c++)
      strobe_status[c] = 0;
    delay_ui   = 37;
    demux_delay = DEMUX_LATENCY;
    weak_run    = 4;
    tx_silent   = 0;
    clock_every = 16;
    for (int k = 0; k < 4; k++) begin
      weak_codes[k]  = 0;
      extra_codes[k] = 0;
      weak_count[k]  = 0;
      sampler_low_codes[k] = 0;
      once_miss_codes[k]   = 0;
      once_extra_codes[k]  = 0;
      since_clear[k]       = 0;
      once_added[k]        = 0;
    end
    reversed    = 0;
    stuck_zero  = 0;
    slip_bits   = 0;
    map_answers = 0;
    settle_codes = 0;
    settle_tau   = 1.0;
    settle_shift = 0;
    settle_start = 0;
    burst_left   = 0;
    toggle_burst_left = 0;
    for (int k = 0; k < 4; k++) begin
      toggle_burst_count[k] = 0;
      hole_code[k]    = -1;
      hole_adds[k]    = 0;
      hole_count[k]   = 0;
      hole_pending[k] = 0;
    end
  end

  // first code of each detector that misses wanted edges
  task automatic find_upper();
    for (int k = 0; k < 4; k++) begin
      upper[k] = 64;
      for (int c = 63; c >= 0; c--)
        if (status[k][c] == 2)
          upper[k] = c;
    end
    find_lower();
  endtask

  // first passing code of each detector
  task automatic find_lower();
    for (int k = 0; k < 4; k++) begin
      lower[k] = 64;
      for (int c = 63; c >= 0; c--)
        if (status[k][c] == 0)
          lower[k] = c;
    end
  endtask

  // Status 4 misses one wanted edge in N and status 5 adds one pulse in N without an overlap.
  // A data detector misses an edge that ends a single bit after a run of weak_run or more bits
  // (1 in 16 edges for a run of 4), and fires again on the bit after an edge that ends a run of
  // 5 or more bits (1 in 16 edges). A clock detector misses one edge in clock_every.
  // Status 6 misses the ONCE_AT-th wanted edge after each clr and status 7 adds one pulse on the
  // first bit without an edge after it, a data detector only, so a trial's count moves by one.
  function automatic integer edge_code_status(integer k, integer index, integer state);
    if (state == 2 && index - upper[k] < weak_codes[k])
      return 4;
    if (state == 1 && k < 2 && lower[k] - index <= extra_codes[k])
      return 5;
    if (state == 2 && index - upper[k] < once_miss_codes[k])
      return 6;
    if (state == 1 && k < 2 && lower[k] - index <= once_extra_codes[k])
      return 7;
    return state;
  endfunction

  function automatic bit run_before(integer at, integer length, logic value);
    for (int j = 0; j < length; j++)
      if (at - j <= 0 || line[(at - j) % HISTORY] != value)
        return 0;
    return 1;
  endfunction

  function automatic bit weak_edge(integer k, integer at);
    logic wanted;
    if (k >= 2) begin
      weak_count[k] = weak_count[k] + 1;
      return weak_count[k] % clock_every == 0;
    end
    wanted = k == 0;
    return line[(at - 1) % HISTORY] != wanted && run_before(at - 2, weak_run, wanted);
  endfunction

  function automatic bit extra_edge(integer k, integer at);
    logic wanted;
    wanted = k == 0;
    return line[at % HISTORY] == wanted && line[(at - 1) % HISTORY] == wanted
           && run_before(at - 2, 5, !wanted);
  endfunction

  // Sampler errors while the strobe or a data detector code fails outright, or while a data
  // detector sits on one of the sampler_low_codes lowest codes of its window, whose late edges
  // close the eye although the detector counts every edge.
  function automatic bit data_code_fails(integer k, integer code);
    integer state;
    state = code_status(k, code);
    if (state == 0)
      return code + offset[k] - lower[k] < sampler_low_codes[k];
    return state != 4 && state != 5 && state != 6 && state != 7;
  endfunction

  // Grid points that the table fails, from offsets -16 to +14 by 2 and strobe codes 0 to 120 by 8.
  // Codes between grid points pass, because the sweep counts only on the grid.
  function automatic bit map_point_fails();
    integer moved;
    moved = int'(thr_data_rise) - map_codes[0];
    if (int'(thr_data_fall) - map_codes[1] != moved || moved < -16 || moved > 14 || moved % 2 != 0
        || strobe % 8 != 0 || strobe > 120)
      return 0;
    return !map_pass[(moved + 16) / 2][strobe / 8];
  endfunction

  // position of a code in a detector's window file, with its offset and the settling shift
  function automatic integer code_index(integer k, integer code);
    return code + offset[k] - settle_shift;
  endfunction

  // status of a detector at its code, with its offset; far above the window every pulse is lost
  function automatic integer code_status(integer k, integer code);
    integer index;

    // keep the data detectors on every edge while the table answers, so that only the table makes errors
    if (map_answers && k < 2)
      return 0;
    index = code_index(k, code);
    if (index < 0)
      return 1;
    if (index >= upper[k] + NEAR_CODES || index > 63)
      return 3;
    return edge_code_status(k, index, status[k][index]);
  endfunction

  function automatic integer detector_code(integer k);
    case (k)
      0: return thr_data_rise;
      1: return thr_data_fall;
      2: return thr_clk_rise;
      default: return thr_clk_fall;
    endcase
  endfunction

  // whether detector k answers a wanted edge, or fires without one
  function automatic bit answers(integer k);
    integer state;
    state = code_status(k, detector_code(k));
    if (state == 3 || tx_silent)
      return 0;
    if (state == 4)
      return !weak_edge(k, tick - delay_ui);
    if (state == 6 || state == 7)
      since_clear[k] = since_clear[k] + 1;
    if (state == 6)
      return since_clear[k] != ONCE_AT;
    if (state == 2) begin
      misses[k] = misses[k] + 1;
      return misses[k] % MISS_EVERY != 0;
    end
    return 1;
  endfunction

  function automatic bit fires_unwanted(integer k, integer at);
    integer state;
    state = code_status(k, detector_code(k));
    if (tx_silent)
      return 0;
    if (state == 5)
      return extra_edge(k, at);
    if (state == 7 && !once_added[k] && since_clear[k] >= ONCE_AT && line[at % HISTORY] == line[(at - 1) % HISTORY]) begin
      once_added[k] = 1;
      return 1;
    end
    return state == 1 && (at + 7 * k) % EXTRA_EVERY == 0;
  endfunction

  // toggle stages: one change of state a pulse, held low while the lane's dividers are in reset
  logic toggle_held;
  assign toggle_held = !rx_rst_n || fwd_reset;

  always @(fire_data_rise) #(TOGGLE_DELAY) tog_data_rise = !toggle_held && !tog_data_rise;
  always @(fire_data_fall) #(TOGGLE_DELAY) tog_data_fall = !toggle_held && !tog_data_fall;
  always @(fire_clk_rise)  #(TOGGLE_DELAY) tog_clk_rise  = !toggle_held && !tog_clk_rise;
  always @(fire_clk_fall)  #(TOGGLE_DELAY) tog_clk_fall  = !toggle_held && !tog_clk_fall;

  always @(posedge toggle_held) begin
    tog_data_rise = 0;
    tog_data_fall = 0;
    tog_clk_rise  = 0;
    tog_clk_fall  = 0;
  end

  always @(posedge rx_rst_n) settle_start = tick;

  always @(rx_byte_sampled) rx_byte <= #(demux_delay) rx_byte_sampled;
  always @(rx_clk_sampled)  rx_clk  <= #(demux_delay + 1) rx_clk_sampled;

  // one pass a UI: serialise, delay, detect, sample, divide
  initial begin
    tx_clk          = 0;
    rx_clk          = 0;
    rx_byte         = 0;
    tog_data_rise   = 0;
    tog_data_fall   = 0;
    tog_clk_rise    = 0;
    tog_clk_fall    = 0;
    rx_clk_sampled  = 0;
    rx_byte_sampled = 0;
    overlap_data    = 0;
    overlap_clk     = 0;
    data_nrz        = 0;
    clock_nrz       = 0;
    divider         = 0;
    assembling      = 0;
    noise           = 16'hACE1;
    sending         = 0;
    for (int k = 0; k < 4; k++)
      misses[k] = 0;
    for (int i = 0; i < HISTORY; i++)
      line[i] = 0;
    find_upper();
    tick = 0;
    forever begin
      integer m;
      logic   bit_now, bit_before, clock_now, sampled;
      logic   set_data, reset_data, set_clock, reset_clock, moved;

      // transmitter: a word a word clock, bit 0 first unless reversed
      if (tick % 8 == 0) begin
        sending = tx_word;
        tx_clk  = 1;
      end else if (tick % 8 == 4) begin
        tx_clk = 0;
      end
      line[tick % HISTORY] = reversed ? sending[7 - tick % 8] : sending[tick % 8];

      // channel and detectors
      m = tick - delay_ui;
      set_data = 0; reset_data = 0; set_clock = 0; reset_clock = 0;
      if (m > 0) begin
        bit_now    = line[m % HISTORY];
        bit_before = line[(m - 1) % HISTORY];
        if (bit_now && !bit_before && answers(0))
          set_data = 1;
        else if (fires_unwanted(0, m))
          set_data = 1;
        if (!bit_now && bit_before && answers(1))
          reset_data = 1;
        else if (fires_unwanted(1, m))
          reset_data = 1;
        clock_now = m % 2 == 0;
        if (clock_now && answers(2))
          set_clock = 1;
        else if (fires_unwanted(2, m))
          set_clock = 1;
        if (!clock_now && answers(3))
          reset_clock = 1;
        else if (fires_unwanted(3, m))
          reset_clock = 1;
      end
      // toggles, with a hole code's missing or added pulse and the toggle burst's missed ones
      begin
        bit fired [4];
        bit toggles [4];
        fired = '{set_data, reset_data, set_clock, reset_clock};
        for (int k = 0; k < 4; k++) begin
          toggles[k]      = fired[k] || hole_pending[k];
          hole_pending[k] = 0;
          if (fired[k] && code_index(k, detector_code(k)) == hole_code[k]) begin
            hole_count[k] = hole_count[k] + 1;
            if (hole_count[k] == ONCE_AT) begin
              if (hole_adds[k])
                hole_pending[k] = 1;
              else
                toggles[k] = 0;
            end
          end
          if (fired[k] && toggle_burst_left > 0) begin
            toggle_burst_count[k] = toggle_burst_count[k] + 1;
            if (toggle_burst_count[k] % MISS_EVERY == 0)
              toggles[k] = 0;
          end
        end
        if (toggle_burst_left > 0)
          toggle_burst_left = toggle_burst_left - 1;
        if (toggles[0]) -> fire_data_rise;
        if (toggles[1]) -> fire_data_fall;
        if (toggles[2]) -> fire_clk_rise;
        if (toggles[3]) -> fire_clk_fall;
      end

      // sticky overlap flags while a detector sits below its window
      if (clr) begin
        overlap_data = 0;
        overlap_clk  = 0;
        for (int k = 0; k < 4; k++) begin
          since_clear[k] = 0;
          once_added[k]  = 0;
          hole_count[k]  = 0;
        end
      end else begin
        if (code_status(0, thr_data_rise) == 1 || code_status(1, thr_data_fall) == 1)
          overlap_data = 1;
        if (code_status(2, thr_clk_rise) == 1 || code_status(3, thr_clk_fall) == 1)
          overlap_clk = 1;
      end

      // NRZ latches
      if (set_data && !reset_data)
        data_nrz = 1;
      else if (reset_data && !set_data)
        data_nrz = 0;
      moved = 0;
      if (set_clock && !reset_clock && !clock_nrz) begin
        clock_nrz = 1;
        moved     = 1;
      end else if (reset_clock && !set_clock && clock_nrz) begin
        clock_nrz = 0;
        moved     = 1;
      end

      // sampler: errors while the strobe or a data detector code fails, or at a point that the table fails
      noise   = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
      sampled = stuck_zero ? 1'b0 : data_nrz;
      if ((map_answers ? map_point_fails()
                       : strobe_status[strobe] != 0 || data_code_fails(0, thr_data_rise)
                         || data_code_fails(1, thr_data_fall) || burst_left > 0) && noise[2:0] == 3'd0)
        sampled = !sampled;
      if (burst_left > 0)
        burst_left = burst_left - 1;

      // divider on the restored clock, held in reset with the receiver
      if (!rx_rst_n || fwd_reset) begin
        divider         = 0;
        rx_clk_sampled  = 0;
      end else if (moved && slip_bits > 0) begin
        // drop a bit, which moves the byte boundary by one bit like a divider slip
        slip_bits = slip_bits - 1;
      end else if (moved) begin
        assembling[divider] = sampled;
        divider = divider + 1;
        if (divider == 4)
          rx_clk_sampled = 0;
        if (divider == 8) begin
          divider         = 0;
          rx_byte_sampled = assembling;
          rx_clk_sampled  = 1;
        end
      end

      // RC decay of the settling shift, updated once a word clock
      if (tick % 16 == 0)
        settle_shift = $rtoi(settle_codes * $exp(-(tick - settle_start) / (16.0 * settle_tau)) + 0.5);

      #(UI);
      tick = tick + 1;
    end
  end

endmodule
