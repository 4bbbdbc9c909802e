// Register block

module regs (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [7:0]      address,
  input  logic [15:0]     write_data,
  input  logic            write,
  output logic [15:0]     read_data,
  output logic            start,
  output logic            bist_start,
  output logic [5:0]      floor_codes,
  output logic [4:0]      bist_dwell,
  output logic [5:0]      bist_first,
  output logic [2:0]      bist_data_step,
  output logic [3:0]      bist_strobe_step,
  output logic [7:0]      map_point,
  input  logic [3:0]      map_count,
  output logic [4:0][6:0] override_code,
  output logic [4:0]      override_enable,
  input  logic [3:0]      state,
  input  logic            trained,
  input  logic            timed_out,
  input  logic            lost,
  input  logic            bist_done,
  input  logic [3:0]      fail_step,
  input  logic [3:0]      fail_cause,
  input  logic [4:0]      fail_codes,
  input  logic [4:0][6:0] trained_code,
  input  logic [4:0][6:0] edge_low,
  input  logic [4:0][6:0] edge_high,
  input  logic [4:0]      edge_found,
  input  logic [3:0][9:0] last_counts,
  input  logic [9:0]      last_rx_edges,
  input  logic [8:0]      last_errors,
  input  logic [4:0]      last_words,
  input  logic [1:0]      last_overlap,
  input  logic [1:0]      last_alternation,
  input  logic [11:0]     word_count
);

  localparam logic [7:0] CONTROL    = 8'h00;
  localparam logic [7:0] STATUS     = 8'h01;
  localparam logic [7:0] FAIL_CODES = 8'h02;
  localparam logic [7:0] FLOOR      = 8'h03;
  localparam logic [7:0] WORDS      = 8'h04;
  localparam logic [7:0] CODE       = 8'h10;
  localparam logic [7:0] EDGES      = 8'h18;
  localparam logic [7:0] COUNTS     = 8'h20;
  localparam logic [7:0] RX_EDGES   = 8'h24;
  localparam logic [7:0] ERRORS     = 8'h25;
  localparam logic [7:0] TRIAL      = 8'h26;
  localparam logic [7:0] BIST_DWELL = 8'h30;
  localparam logic [7:0] BIST_GRID  = 8'h31;
  localparam logic [7:0] MAP_POINT  = 8'h32;
  localparam logic [7:0] MAP_DATA   = 8'h33;
  localparam logic [5:0] FLOOR_RESET = 6'd12;
  localparam int         DWELL_MAX   = 16;

  // grid after reset: data offsets -16, -14, ..., 14 and strobe codes 0, 8, ..., 120
  localparam logic [5:0] FIRST_RESET       = 6'h30;
  localparam logic [2:0] DATA_STEP_RESET   = 3'd2;
  localparam logic [3:0] STROBE_STEP_RESET = 4'd8;

  logic [15:0] selected;

  // writes: requests, floor, overrides, BIST set-up
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start            <= 1'b0;
      bist_start       <= 1'b0;
      floor_codes      <= FLOOR_RESET;
      override_code    <= '0;
      override_enable  <= '0;
      bist_dwell       <= 5'(DWELL_MAX);
      bist_first       <= FIRST_RESET;
      bist_data_step   <= DATA_STEP_RESET;
      bist_strobe_step <= STROBE_STEP_RESET;
      map_point        <= '0;
    end else begin
      start      <= write && address == CONTROL && write_data[0];
      bist_start <= write && address == CONTROL && write_data[1];
      if (write && address == FLOOR)
        floor_codes <= write_data[5:0];

      // keep the dwell within 1 to 16 words, the length of a trial's count
      if (write && address == BIST_DWELL)
        bist_dwell <= write_data[4:0] == '0 ? 5'd1 : (write_data[4:0] > 5'(DWELL_MAX) ? 5'(DWELL_MAX) : write_data[4:0]);
      if (write && address == BIST_GRID) begin
        bist_first       <= write_data[5:0];
        bist_data_step   <= write_data[10:8];
        bist_strobe_step <= write_data[15:12];
      end
      if (write && address == MAP_POINT)
        map_point <= write_data[7:0];
      for (int i = 0; i < 5; i++)
        if (write && address == CODE + 8'(i)) begin
          override_code[i]   <= write_data[14:8];
          override_enable[i] <= write_data[15];
        end
    end
  end

  // reads; unused addresses read as zero
  always_comb begin
    selected = '0;
    case (address)
      STATUS:     selected = {fail_cause, fail_step, bist_done, lost, timed_out, trained, state};
      FAIL_CODES: selected = {11'd0, fail_codes};
      FLOOR:      selected = {10'd0, floor_codes};
      WORDS:      selected = {4'd0, word_count};
      RX_EDGES:   selected = {6'd0, last_rx_edges};
      ERRORS:     selected = {7'd0, last_errors};
      TRIAL:      selected = {7'd0, last_alternation, last_overlap, last_words};
      BIST_DWELL: selected = {11'd0, bist_dwell};
      BIST_GRID:  selected = {bist_strobe_step, 1'b0, bist_data_step, 2'd0, bist_first};
      MAP_POINT:  selected = {8'd0, map_point};
      MAP_DATA:   selected = {12'd0, map_count};
      default: begin
        for (int i = 0; i < 5; i++) begin
          if (address == CODE + 8'(i))
            selected = {override_enable[i], override_code[i], 1'b0, trained_code[i]};
          if (address == EDGES + 8'(i))
            selected = {edge_found[i], edge_high[i], 1'b0, edge_low[i]};
        end
        for (int i = 0; i < 4; i++)
          if (address == COUNTS + 8'(i))
            selected = {6'd0, last_counts[i]};
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      read_data <= '0;
    else
      read_data <= selected;
  end

endmodule
