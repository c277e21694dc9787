`timescale 1ps/1ps

module logic_tb;

  localparam real REF_PERIOD = 10000.0;
  localparam real BIT_PERIOD = 1333.333;

  logic       clk_ref = 0;
  logic       clk_bit = 0;
  logic       en;
  logic [7:0] target = 8'd71;
  logic       prbs_en = 1;
  logic       din = 0;
  logic [7:0] count = 0;
  logic       half;
  logic [5:0] code;
  logic       ring_en, cnt_clr, tx_en, data, done, cal_err;

  mimza_logic dut (.*);

  int  failures = 0;
  int  unknown_outputs = 0;
  int  checks = 0;
  bit  watching = 0;
  real bit_phase = 0.0;
  time t_last;

  // ring stand-in: f(code) = f32 (75 + code) / 107, with f32 set by each case
  real f32_ghz = 8.0 / 7.0;
  bit  ring_dead = 0;

  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  initial begin
    #(bit_phase);
    forever #(BIT_PERIOD / 2) clk_bit = ~clk_bit;
  end

  function automatic real ring_period_ps(input logic [5:0] c);
    return 1000.0 / (f32_ghz * (75.0 + c) / 107.0);
  endfunction

  // the ring as the core runs it: the stop tap r4 falls half a period after the start and
  // every period after, the counter counts its falls, and the ring stops on the first fall
  // after ring_en falls; r4 then rises once more
  logic r4 = 1;
  logic half_first;
  always @(posedge ring_en) begin
    real start, period;
    int  k;
    start = $realtime;
    period = ring_period_ps(code);
    if (!ring_dead) begin
      for (k = 0; ; k++) begin
        #(start + (k + 0.5) * period - $realtime);
        r4 = 0;
        if (!ring_en) break;
        #(start + (k + 1.0) * period - $realtime);
        r4 = 1;
      end
      #(period / 4);
      r4 = 1;
    end
  end

  // the two half-cycle flops, reset with the stop flop while ring_en is high
  always @(posedge r4 or posedge ring_en)
    if (ring_en) {half, half_first} <= 2'b00;
    else {half, half_first} <= {half_first, 1'b1};

  always @(negedge r4 or posedge cnt_clr)
    if (cnt_clr) count <= 0;
    else count <= count + 1;

  // both values of the half-cycle flop must be met by the search
  int reads_half [2] = '{0, 0};
  always @(negedge ring_en)
    if (!ring_dead) begin
      #(REF_PERIOD / 2);
      if (half === 1'b0 || half === 1'b1) reads_half[half]++;
    end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // icarus gives $isunknown of a concatenation as 1, so the reduction is compared instead
  function automatic bit unknown(input logic [11:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  // every output, at every edge of either clock after reset
  always @(posedge clk_ref or posedge clk_bit)
    if (watching && unknown({code, ring_en, cnt_clr, tx_en, data, done, cal_err})) begin
      unknown_outputs++;
      $display("UNKNOWN %0t: %b", $time, {code, ring_en, cnt_clr, tx_en, data, done, cal_err});
    end

  // falls at (k + 1/2) T from the start, the stop on the first after the window of 3 reference
  // cycles, and one half cycle less when r4 rose between the window's end and the stop
  function automatic int halves_in_window(input logic [5:0] c);
    return ring_dead ? 0 : $floor(2.0 * 3.0 * REF_PERIOD / ring_period_ps(c)) + 2;
  endfunction

  // highest code whose count stays below target
  function automatic int expected_code();
    int best = -1;
    for (int c = 0; c < 64; c++)
      if (halves_in_window(c) < target) best = c;
    return best;
  endfunction

  // o(n+7) = o(n) xor o(n+1), o(0..6) = 1
  bit prbs_ref[0:299];
  initial begin
    for (int n = 0; n < 7; n++) prbs_ref[n] = 1;
    for (int n = 0; n + 7 < 300; n++) prbs_ref[n + 7] = prbs_ref[n] ^ prbs_ref[n + 1];
  end

  task automatic calibrate(output time t_done, output bit finished);
    time t_en;
    @(negedge clk_ref);
    #(3111);
    en = 1;
    t_en = $time;
    finished = 0;
    fork
      begin
        wait (done || cal_err);
        finished = 1;
      end
      #(700_000);
    join_any
    disable fork;
    t_done = $time - t_en;
    t_last = t_done;
  endtask

  task automatic run_case(input real f32, input bit dead, input logic [7:0] tgt, input string name);
    time t_done;
    bit  finished;
    int  want;
    bit  rail;
    f32_ghz = f32;
    ring_dead = dead;
    target = tgt;
    calibrate(t_done, finished);
    want = expected_code();
    rail = dead || want <= 0 || want >= 63;
    check(finished, {name, ": calibration ended"});
    check(t_done <= 330_000, $sformatf("%s: done within 330 ns (%0d ps)", name, t_done));
    if (rail) begin
      check(cal_err && !done, {name, ": railed or dead search raises cal_err"});
      repeat (6) @(posedge clk_bit);
      check(!tx_en, {name, ": tx_en stays low after cal_err"});
    end else begin
      check(done && !cal_err, {name, ": done"});
      check(code == want, $sformatf("%s: code %0d, expected %0d", name, code, want));
    end
  endtask

  // after done: tx_en two bit-clock edges later, then the prbs stream
  task automatic check_stream(input string name);
    int edges = 0;
    int n = 0;
    while (!tx_en) begin
      @(posedge clk_bit);
      #1;
      edges++;
    end
    check(edges == 2 || edges == 3, $sformatf("%s: tx_en after %0d bit edges", name, edges));
    for (n = 0; n < 260; n++) begin
      check(data === prbs_ref[n], $sformatf("%s: prbs bit %0d", name, n));
      @(posedge clk_bit);
      #1;
    end
  endtask

  task automatic stop_packet(input string name);
    logic [5:0] held = code;
    en = 0;
    while (tx_en) begin
      @(posedge clk_bit);
      #1;
      check(code == held, {name, ": code held while tx_en is high"});
    end
    repeat (30) @(posedge clk_ref);
    check(code == held && !done, {name, ": code held after the packet"});
  endtask

  initial begin
    bit_phase = 0.0;
    if ($value$plusargs("phase=%f", bit_phase)) ;

    // en low clears what reaches the analog side before any clock edge
    #1 en = 0;
    #1;
    check({tx_en, ring_en, done, cal_err, data} === 5'b0, "tx_en, ring_en, done, cal_err and data low from the start");

    // reset: en low, outputs must resolve
    repeat (5) @(posedge clk_ref);
    watching = 1;
    check(!unknown({code, ring_en, cnt_clr, tx_en, data, done, cal_err}), "outputs known after reset");
    check(code == 32 && !ring_en && !done && !cal_err && !tx_en, "reset state");

    run_case(8.0 / 7.0, 0, 8'd71, "nominal");
    check_stream("nominal");
    stop_packet("nominal");

    run_case(8.0 / 7.0 * 1.12, 0, 8'd71, "fast");
    check_stream("fast");
    stop_packet("fast");

    run_case(8.0 / 7.0 * 0.85, 0, 8'd71, "slow");
    check_stream("slow");
    stop_packet("slow");

    run_case(8.0 / 7.0, 0, 8'd60, "target 60");
    stop_packet("target 60");

    // targets one half cycle apart, so the search ends on each value of the half-cycle flop
    for (int t = 64; t < 78; t++) begin
      run_case(8.0 / 7.0 * 1.03, 0, t[7:0], $sformatf("target %0d", t));
      stop_packet($sformatf("target %0d", t));
    end

    run_case(8.0 / 7.0 * 0.55, 0, 8'd71, "too slow");
    en = 0;
    repeat (4) @(posedge clk_ref);

    run_case(8.0 / 7.0 * 1.6, 0, 8'd71, "too fast");
    en = 0;
    repeat (4) @(posedge clk_ref);

    run_case(8.0 / 7.0, 1, 8'd71, "dead ring");
    check(t_last <= 80_000, $sformatf("dead ring: cal_err after the first window (%0d ps)", t_last));
    en = 0;
    repeat (4) @(posedge clk_ref);

    // en dropped in the middle of a search, then a whole calibration
    f32_ghz = 8.0 / 7.0;
    ring_dead = 0;
    target = 8'd71;
    @(negedge clk_ref);
    en = 1;
    repeat (20) @(posedge clk_ref);
    en = 0;
    repeat (4) @(posedge clk_ref);
    check(!done && !cal_err && !ring_en && !tx_en, "abort: nothing left running");
    run_case(8.0 / 7.0, 0, 8'd71, "after abort");
    check_stream("after abort");
    stop_packet("after abort");

    // en dropped inside a counting window, then a whole calibration
    @(negedge clk_ref);
    en = 1;
    repeat (3) @(posedge ring_en);
    #(REF_PERIOD * 1.3);
    en = 0;
    #1;
    check(!ring_en, "en low inside a window: ring_en cleared at once");
    repeat (4) @(posedge clk_ref);
    check(!done && !cal_err && !ring_en && !tx_en, "en low inside a window: nothing left running");
    run_case(8.0 / 7.0, 0, 8'd71, "after a window cut");
    check_stream("after a window cut");
    stop_packet("after a window cut");

    // a short low pulse of en at several phases of the reference clock restarts the search
    for (int k = 0; k < 5; k++) begin
      @(posedge clk_ref);
      #(1500 + 1700 * k);
      en = 0;
      #(3000);
      en = 1;
      fork
        begin
          wait (done);
          check(code == expected_code(), $sformatf("short en low %0d: code found again", k));
        end
        begin
          #(700_000);
          check(0, $sformatf("short en low %0d: no new calibration", k));
        end
      join_any
      disable fork;
      check(!tx_en || done, $sformatf("short en low %0d: tx_en only after done", k));
    end
    stop_packet("short en low");

    // din path
    prbs_en = 0;
    run_case(8.0 / 7.0, 0, 8'd71, "din");
    while (!tx_en) @(posedge clk_bit);
    for (int n = 0; n < 20; n++) begin
      @(negedge clk_bit);
      din = n % 3 == 0;
      @(posedge clk_bit);
      #1;
      check(data == (n % 3 == 0), $sformatf("din: bit %0d", n));
    end
    stop_packet("din");

    check(reads_half[0] > 0 && reads_half[1] > 0,
          $sformatf("half-cycle flop read as 0 %0d times and as 1 %0d times", reads_half[0], reads_half[1]));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
