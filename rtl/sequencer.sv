// Window, reset and valid timing of one channel's two capacitor pairs.
`timescale 1ns/1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] wstart,
  input  logic [3:0] wlen,
  input  logic [7:0] slen,
  input  logic [1:0] mode,
  output logic       win_a,
  output logic       win_b,
  output logic       rst_a,
  output logic       rst_b,
  output logic       test_en,
  output logic       valid_a,
  output logic       valid_b,
  output logic       abut_idle
);

  // RESET RELEASE
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // PIN CLAMPS
  // The clamps are spelled out on the raw pins, with S - 1 formed in
  // parallel, to keep the path from the pins to the registers short.
  logic       slen_small;
  logic       wstart_high;
  logic [7:0] last_pin;         // S - 1
  logic [7:0] wstart_pin;
  logic [3:0] wlen_less_one;
  logic       test_pin;

  always_comb begin
    slen_small    = (slen < 8'd12);
    wstart_high   = slen_small ? (wstart > 8'd11) : (wstart >= slen);
    last_pin      = slen_small ? 8'd11 : slen - 8'd1;
    wstart_pin    = wstart_high ? last_pin : wstart;
    wlen_less_one = (wlen == 4'd0) ? 4'd0 : (wlen > 4'd12) ? 4'd11 : wlen - 4'd1;
  end

  // Reserved codes 10 and 11 run the interleaved timing of code 00.
  assign test_pin = (mode == 2'b01);

  // PINS IN FORCE
  logic [7:0] last;        // S - 1
  logic [7:0] start;
  logic [3:0] window;      // WLEN - 1
  logic       test;

  // SYMBOL GRID
  // The grid counts symbol positions in pairs, A's symbol first. It keeps
  // its own symbol length, which takes a new SLEN only at the end of a pair.
  logic [7:0] position;
  logic [7:0] position_next;
  logic       odd;              // B's symbol of the pair
  logic       odd_next;
  logic [7:0] grid_last;
  logic       started;
  logic       symbol_end;       // position is grid_last
  logic       symbol_end_next;
  logic       at_before;        // position is start - 1
  logic       at_before_next;
  logic       near_end;         // position is grid_last - 1
  logic       near_start;       // position is start - 2

  // The compares are made one and two cycles ahead, so that the wrap decode
  // starts from flip-flops. A compare made in a loading cycle sees the old
  // start, which no frame uses, because a frame neither ends nor passes B's
  // reset in the two cycles after the load that ended the previous one.
  assign position_next   = symbol_end ? 8'd0 : position + 8'd1;
  assign odd_next        = odd ^ symbol_end;
  assign symbol_end_next = !symbol_end && near_end;
  assign at_before_next  = symbol_end ? (start == 8'd1) : near_start;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      started    <= 1'b0;
      position   <= '0;
      odd        <= 1'b0;
      grid_last  <= '0;
      symbol_end <= 1'b0;
      at_before  <= 1'b0;
      near_end   <= 1'b0;
      near_start <= 1'b0;
    end else if (!started) begin
      started   <= 1'b1;
      grid_last <= last_pin;
    end else begin
      position   <= position_next;
      odd        <= odd_next;
      symbol_end <= symbol_end_next;
      at_before  <= at_before_next;
      near_end   <= !symbol_end && (position + 8'd2 == grid_last);
      near_start <= symbol_end ? (start == 8'd2) : (position + 8'd3 == start);
      if (symbol_end && odd) grid_last <= last;
    end

  // EVENTS
  // A frame opens where the grid reaches WSTART in A's symbol with the grid's
  // symbol length equal to the one in force. A new WSTART therefore moves the
  // next frame to its next place on the grid, and a new SLEN waits for the
  // end of the pair in progress, so a change only adds idle cycles.
  logic running;
  logic active;
  logic start_zero;
  logic start_a;
  logic start_b;
  logic before_b;
  logic wrap;
  logic wrap_next;
  logic turn;
  logic load;

  assign start_zero = (start == 8'd0);
  assign start_a    = started && !odd && (position == start) && (grid_last == last);
  assign active     = running || start_a;
  assign start_b    = running && odd && (position == start);
  assign before_b   = (odd && at_before) || (!odd && symbol_end && start_zero);
  assign turn       = running && before_b;

  // The wrap drives every pin register, so it is decoded a cycle ahead and
  // taken from a flip-flop. It uses running rather than active, because no
  // frame ends in the cycle after it opens.
  assign wrap_next = running && !wrap
                  && ((!odd_next && at_before_next) || (odd_next && symbol_end_next && start_zero));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running <= 1'b0;
      wrap    <= 1'b0;
    end else begin
      running <= active && !wrap;
      wrap    <= wrap_next;
    end

  // The first edge after release loads the pins as a wrap does.
  assign load = wrap || !started;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      last   <= '0;
      start  <= '0;
      window <= '0;
      test   <= 1'b0;
    end else if (load) begin
      last   <= last_pin;
      start  <= wstart_pin;
      window <= wlen_less_one;
      test   <= test_pin;
    end

  // EVENT PIPELINE
  // The grid compares take most of a cycle at the slow corner, so the events
  // are registered once more before they are decoded. The outputs come a
  // cycle later for it, and the pins in force are those at the edge before
  // the one where rst_a rises.
  logic start_a_late;
  logic start_b_late;
  logic active_late;
  logic wrap_late;
  logic turn_late;
  logic test_late;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_a_late <= 1'b0;
      start_b_late <= 1'b0;
      active_late  <= 1'b0;
      wrap_late    <= 1'b0;
      turn_late    <= 1'b0;
      test_late    <= 1'b0;
    end else begin
      start_a_late <= start_a;
      start_b_late <= start_b;
      active_late  <= active;
      wrap_late    <= wrap;
      turn_late    <= turn;
      test_late    <= test;
    end

  // WINDOWS
  logic [3:0] remaining;   // window cycles left after this one
  logic       owner_a;
  logic       open_a;
  logic       open_b;
  logic       clear_a;
  logic       clear_b;
  logic       done_b;      // B has had a window since reset

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      remaining <= '0;
      owner_a   <= 1'b0;
      done_b    <= 1'b0;
    end else begin
      if (start_a_late || start_b_late) remaining <= window;
      else if (remaining != 4'd0) remaining <= remaining - 4'd1;
      if (start_a_late) owner_a <= 1'b1;
      else if (start_b_late) owner_a <= 1'b0;
      done_b <= done_b || open_b;
    end

  // WLEN equals S only at S = 12, because the clamps keep S at 12 or more
  // and WLEN at 12 or less. The pins in force hold their reset codes until
  // the first edge after release, so abut waits for started.
  logic abut;

  assign abut    = started && (last == {4'd0, window});
  assign open_a  = start_a_late || (owner_a && remaining != 4'd0);
  assign open_b  = start_b_late || (!owner_a && remaining != 4'd0);
  assign clear_a = !active_late || wrap_late;
  assign clear_b = turn_late || (!done_b && !open_b);

  // OUTPUTS
  // Each pair is held in reset until its first window, so a valid cannot
  // rise before the pair has integrated. abut_idle stands in for a closing
  // window before a window that abuts none (after reset or idle cycles at
  // WLEN = S), so that the drivers give that window the same equalising gap
  // as the abutting ones after it. It takes the pins in force from the wrap,
  // a cycle ahead of test_en, to be high in the reset cycle before such a
  // window.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      win_a     <= 1'b0;
      win_b     <= 1'b0;
      rst_a     <= 1'b1;
      rst_b     <= 1'b1;
      test_en   <= 1'b0;
      valid_a   <= 1'b0;
      valid_b   <= 1'b0;
      abut_idle <= 1'b0;
    end else begin
      win_a     <= open_a;
      win_b     <= open_b;
      rst_a     <= clear_a;
      rst_b     <= clear_b;
      test_en   <= test_late;
      valid_a   <= !open_a && !clear_a && !win_a;
      valid_b   <= !open_b && !clear_b && !win_b;
      abut_idle <= abut && !open_a && !open_b;
    end

endmodule
