`timescale 1ns/1ps

module tb_sequencer;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] wstart = 8'd0;
  logic [3:0] wlen = 4'd12;
  logic [7:0] slen = 8'd12;
  logic [1:0] mode = 2'b00;
  logic       win_a, win_b, rst_a, rst_b, test_en, valid_a, valid_b, abut_idle;

  sequencer dut (.*);

  always #1.25 clk = ~clk;

  int failures = 0;
  int cycle = 0;

  // CLAMPED CODES
  function automatic int symbol_of(int code);
    return (code < 12) ? 12 : code;
  endfunction

  function automatic int length_of(int code);
    if (code < 1) return 1;
    if (code > 12) return 12;
    return code;
  endfunction

  function automatic int start_of(int code, int symbol);
    return (code >= symbol) ? symbol - 1 : code;
  endfunction

  function automatic bit test_of(int code);
    return code == 1;
  endfunction

  function automatic string pair_name(int pair);
    return (pair == 0) ? "A" : "B";
  endfunction

  task automatic fail(string text);
    failures++;
    $display("FAIL cycle %0d: %s", cycle, text);
  endtask

  // CHECKER STATE
  // Pins in force are those present at the edge before the one where rst_a
  // rises, and a frame takes them when A's window opens.
  int pending_symbol, pending_start, pending_length;
  bit pending_test;
  int earlier_symbol, earlier_start, earlier_length;
  bit earlier_test;
  int frame_symbol = 0, frame_start = 0, frame_length = 0;
  bit frame_test;
  bit expected_test;
  bit test_known = 1'b0;

  int  window_count [2] = '{0, 0};   // since the last reset
  int  window_cycles [2] = '{0, 0};
  int  window_expected [2] = '{0, 0};
  int  hold_cycles [2] = '{-1, -1};
  int  hold_needed [2] = '{0, 0};
  bit  previous_win [2] = '{0, 0};
  bit  previous_rst [2] = '{0, 0};
  int  last_pair = -1;
  int  last_start_a = -1;
  int  idle_run = 0;
  bit  started = 1'b0;
  bit  previous_abut_idle = 1'b0;
  int  lone_abutting = 0;           // abutting windows of A that followed no window

  task automatic capture_pins();
    pending_symbol = symbol_of(slen);
    pending_start  = start_of(wstart, pending_symbol);
    pending_length = length_of(wlen);
    pending_test   = test_of(mode);
  endtask

  task automatic remember_pins();
    earlier_symbol = symbol_of(slen);
    earlier_start  = start_of(wstart, earlier_symbol);
    earlier_length = length_of(wlen);
    earlier_test   = test_of(mode);
  endtask

  task automatic take_earlier_pins();
    pending_symbol = earlier_symbol;
    pending_start  = earlier_start;
    pending_length = earlier_length;
    pending_test   = earlier_test;
  endtask

  // PER-CYCLE CHECKS
  task automatic check_pair(int pair, bit win, bit rst, bit valid);
    string name = pair_name(pair);

    if (win && rst) fail($sformatf("window and reset of %s both high", name));
    if (valid && win) fail($sformatf("valid of %s high in its window", name));
    if (valid && rst) fail($sformatf("valid of %s high in its reset", name));

    // window opens
    if (win && !previous_win[pair]) begin
      if (!previous_rst[pair])
        fail($sformatf("window of %s opened without a reset in the cycle before", name));
      if (last_pair == pair)
        fail($sformatf("two windows of %s without one of the other pair between", name));
      if (pair == 0) begin
        if (last_start_a >= 0) begin
          int period = cycle - last_start_a;
          int shift = ((pending_start - frame_start) % (2 * frame_symbol) + 2 * frame_symbol)
                      % (2 * frame_symbol);
          if (period < 2 * frame_symbol)
            fail($sformatf("frame of %0d cycles, shorter than 2S of %0d", period, 2 * frame_symbol));
          else if (pending_symbol == frame_symbol && period != 2 * frame_symbol + shift)
            fail($sformatf("window of A %0d cycles after the last, grid needs %0d",
                           period, 2 * frame_symbol + shift));
        end
        // A window at WLEN = S that abuts none must follow a cycle of abut_idle.
        if (pending_length == pending_symbol && !previous_win[1]) begin
          lone_abutting++;
          if (!previous_abut_idle)
            fail("window of A at WLEN = S opened with no abut_idle in the cycle before");
        end
        frame_symbol = pending_symbol;
        frame_start  = pending_start;
        frame_length = pending_length;
        frame_test   = pending_test;
        last_start_a = cycle;
        if (!test_known) begin
          expected_test = frame_test;
          test_known = 1'b1;
        end
      end else begin
        if (window_count[0] == 0)
          fail("window of B before the first window of A");
        else if (cycle - last_start_a != frame_symbol)
          fail($sformatf("window of B %0d cycles after A, S is %0d", cycle - last_start_a, frame_symbol));
      end
      if (hold_cycles[pair] >= 0)
        fail($sformatf("window of %s opened inside its hold", name));
      window_count[pair]++;
      window_cycles[pair] = 0;
      window_expected[pair] = frame_length;
      hold_needed[pair] = 2 * frame_symbol - frame_length - 1;
      hold_cycles[pair] = -1;
      last_pair = pair;
      idle_run = 0;
    end

    if (win) window_cycles[pair]++;

    // window closes
    if (!win && previous_win[pair]) begin
      if (window_cycles[pair] != window_expected[pair])
        fail($sformatf("window of %s lasted %0d cycles, WLEN in force is %0d",
                       name, window_cycles[pair], window_expected[pair]));
      hold_cycles[pair] = 0;
    end

    // hold and valid
    if (hold_cycles[pair] >= 0 && !win) begin
      if (rst) begin
        if (hold_cycles[pair] < hold_needed[pair])
          fail($sformatf("hold of %s lasted %0d cycles, needs %0d",
                         name, hold_cycles[pair], hold_needed[pair]));
        hold_cycles[pair] = -1;
      end else begin
        if (hold_cycles[pair] == 0 && valid)
          fail($sformatf("valid of %s high in the cycle after its window", name));
        if (hold_cycles[pair] > 0 && !valid)
          fail($sformatf("valid of %s low %0d cycles into its hold", name, hold_cycles[pair]));
        hold_cycles[pair]++;
      end
    end else if (!win && valid) begin
      fail($sformatf("valid of %s high outside a hold", name));
    end

    previous_win[pair] = win;
    previous_rst[pair] = rst;
  endtask

  // abut_idle follows the pins in force from the edge where rst_a rises. It
  // may stay low until the sequencer has loaded the pins after a release.
  task automatic check_abut_idle();
    bit abutting = (pending_length == pending_symbol);
    bit expected = abutting && !win_a && !win_b;

    if (window_count[0] == 0 && !win_a) begin
      if (abut_idle && !abutting) fail("abut_idle high before the first window with WLEN below S");
    end else if (abut_idle !== expected) begin
      fail($sformatf("abut_idle is %0b, WLEN %0d and S %0d in force with windows %0b%0b give %0b",
                     abut_idle, pending_length, pending_symbol, win_a, win_b, expected));
    end
    previous_abut_idle = abut_idle;
  endtask

  task automatic check_cycle();
    bit rise_a = rst_a && !previous_rst[0];

    // Reduction instead of $isunknown, which Icarus 13 misreads in an if.
    if ((^{win_a, win_b, rst_a, rst_b, test_en, valid_a, valid_b, abut_idle}) === 1'bx)
      fail("unknown output");
    if (win_a && win_b) fail("windows of A and B overlap");

    if (window_count[0] == 0 && !win_a) begin
      if (!rst_a || !rst_b) fail("a pair out of reset before the first window");
      if (valid_a || valid_b) fail("a valid high before the first window");
    end

    if (test_known && test_en !== expected_test)
      fail($sformatf("test_en is %0b, mode in force gives %0b", test_en, expected_test));
    if (!test_known && test_en && !pending_test)
      fail("test_en high before the first window with mode not 01");

    check_pair(0, win_a, rst_a, valid_a);
    check_pair(1, win_b, rst_b, valid_b);

    if (rise_a) take_earlier_pins();
    if (rise_a && test_known) expected_test = pending_test;
    check_abut_idle();
    remember_pins();

    idle_run++;
    if (started && idle_run > 1100) begin
      fail("no window for 1100 cycles");
      idle_run = 0;
    end
  endtask

  // STIMULUS
  // Pins change just after the checker samples at the falling edge, away
  // from the rising edge that registers them.
  task automatic run(int cycles);
    repeat (cycles) begin
      @(negedge clk);
      cycle++;
      check_cycle();
    end
  endtask

  task automatic set_pins(int symbol_code, int start_code, int length_code, int mode_code);
    slen   = symbol_code;
    wstart = start_code;
    wlen   = length_code;
    mode   = mode_code;
  endtask

  task automatic run_frames(int frames);
    run(frames * 2 * symbol_of(slen) + 8);
  endtask

  int seed = 20261219;
  int draw;

  function automatic int pick(int low, int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // A reset drops the open holds unchecked, since RSTN may cut them short.
  // Pins stay steady from before the release to the first window.
  task automatic restart(int symbol_code, int start_code, int length_code, int mode_code);
    int waited;
    set_pins(symbol_code, start_code, length_code, mode_code);
    rst_n = 1'b0;
    window_count  = '{0, 0};
    hold_cycles   = '{-1, -1};
    previous_win  = '{0, 0};
    previous_rst  = '{1, 1};
    previous_abut_idle = 1'b0;
    idle_run      = 0;
    last_pair     = -1;
    last_start_a  = -1;
    test_known    = 1'b0;
    started       = 1'b0;
    capture_pins();
    remember_pins();
    run(4);
    rst_n = 1'b1;
    started = 1'b1;
    waited = 0;
    while (window_count[0] == 0 && waited < 600) begin
      run(1);
      waited++;
    end
    if (window_count[0] == 0) fail("no window after reset");
  endtask

  initial begin
    #0.3 restart(12, 0, 12, 0);

    // WLEN equal to S at WSTART 0 and S-1
    run_frames(6);
    set_pins(12, 11, 12, 0);
    run_frames(6);
    set_pins(12, 0, 12, 0);
    run_frames(6);

    // window search steps
    set_pins(12, 5, 12, 0);
    run_frames(4);
    set_pins(12, 0, 12, 0);
    run_frames(4);
    set_pins(12, 5, 12, 0);
    run_frames(4);

    // longest symbol, both window edges
    set_pins(255, 0, 12, 0);
    run_frames(3);
    set_pins(255, 254, 12, 0);
    run_frames(3);
    set_pins(255, 254, 1, 1);
    run_frames(3);
    set_pins(12, 254, 12, 0);
    run_frames(4);
    set_pins(255, 0, 12, 0);
    run_frames(2);
    set_pins(12, 11, 12, 0);
    run_frames(4);

    // illegal and reserved codes
    set_pins(0, 0, 0, 2);
    run_frames(4);
    set_pins(11, 200, 15, 3);
    run_frames(4);
    set_pins(100, 100, 13, 1);
    run_frames(3);
    set_pins(100, 255, 0, 2);
    run_frames(3);
    set_pins(5, 7, 14, 0);
    run_frames(4);

    // mid-stream changes at fixed odd points
    set_pins(20, 3, 6, 0);
    run(17);
    set_pins(20, 3, 9, 1);
    run(5);
    set_pins(13, 3, 9, 1);
    run(23);
    set_pins(13, 12, 9, 0);
    run(3);
    set_pins(40, 12, 2, 0);
    run(61);
    set_pins(12, 30, 12, 3);
    run_frames(4);

    // resets into one-cycle windows and test mode
    restart(12, 0, 1, 0);
    run_frames(3);
    restart(12, 11, 1, 1);
    run_frames(3);
    restart(200, 150, 5, 3);
    run_frames(2);

    // random codes at random points
    repeat (600) begin
      draw = pick(0, 9);
      case (draw)
        0, 1, 2: wstart = pick(0, 255);
        3, 4:    wlen   = pick(0, 15);
        5:       slen   = pick(0, 255);
        6:       slen   = pick(0, 40);
        7:       mode   = pick(0, 3);
        8:       wstart = pick(0, 24);
        default: set_pins(pick(0, 60), pick(0, 60), pick(0, 15), pick(0, 3));
      endcase
      draw = pick(0, 9);
      if (draw < 3) run(pick(1, 5));
      else if (draw < 8) run(pick(1, 80));
      else run(pick(80, 700));
    end

    // End in the idle cycles of a long move, where A is in reset and only
    // B's hold is open, because in steady running one hold is always short
    // of its bound.
    set_pins(30, 17, 7, 0);
    run_frames(4);
    set_pins(255, 200, 7, 0);
    for (int i = 0; i < 1100; i++) begin
      bit waiting;
      waiting = 1'b0;
      for (int pair = 0; pair < 2; pair++)
        if (hold_cycles[pair] >= 0 && hold_cycles[pair] < hold_needed[pair]) waiting = 1'b1;
      if (!waiting) break;
      run(1);
    end
    for (int pair = 0; pair < 2; pair++)
      if (hold_cycles[pair] >= 0 && hold_cycles[pair] < hold_needed[pair])
        fail($sformatf("hold of %s at %0d cycles when the run ended, needs %0d",
                       pair_name(pair), hold_cycles[pair], hold_needed[pair]));

    if (lone_abutting < 5)
      fail($sformatf("only %0d windows at WLEN = S followed no window", lone_abutting));
    if (window_count[0] < 100 || window_count[1] < 100)
      fail($sformatf("only %0d windows of A and %0d of B since the last reset",
                     window_count[0], window_count[1]));

    $display("checked %0d windows of A and %0d of B after the last reset, %0d cycles in all",
             window_count[0], window_count[1], cycle);
    $display("%0d windows at WLEN = S followed no window", lone_abutting);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
