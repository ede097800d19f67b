`timescale 1ns / 1ps

module asdm_ctrl_tb;

  localparam int WAIT  = 192;
  localparam int GATE  = 256;
  localparam int VALID = 2 + WAIT + GATE;  // edges from TEST high to the first load

  logic       clk = 1'b0;
  logic       test = 1'b1;
  logic       carrier = 1'b0;
  logic [5:0] lim_lo = 6'd8;
  logic [5:0] lim_hi = 6'd32;
  wire  [5:0] code;
  wire        pass;

  int failures = 0;
  int x_outputs = 0;

  asdm_ctrl dut (
    .clk(clk), .test(test), .carrier(carrier),
    .lim_lo(lim_lo), .lim_hi(lim_hi), .code(code), .pass(pass)
  );

  // CLOCK
  always #31.25 clk = ~clk;

  // CARRIER
  // Half periods are kept to multiples of 0.5 ns and the edges 123 ps off
  // that grid, so no edge meets a clock edge and the model and the
  // controller always sample the same level.
  real half_period = 500.0;
  bit  running = 1'b1;

  initial begin
    #0.123;
    forever begin
      #(half_period);
      if (running) carrier = ~carrier;
    end
  end

  // REFERENCE MODEL
  // Raw samples of each input at every rising edge, newest in bit 0. A rise
  // counts two edges after it was first sampled high, and only within a gate.
  logic [2:0] test_seen = 'x;
  logic [2:0] carrier_seen = 'x;
  bit   model_ready = 1'b0;
  int   run = 0;
  int   edges = 0;
  int   gates = 0;
  int   expect_code = 0;
  bit   expect_pass = 1'b0;

  always @(posedge clk) begin
    logic synced;
    logic rise;
    int   position;

    synced = test_seen[1];
    rise = carrier_seen[1] & ~carrier_seen[2];
    test_seen = {test_seen[1:0], test};
    carrier_seen = {carrier_seen[1:0], carrier};

    if (synced === 1'b0) begin
      model_ready = 1'b1;
      run = 0;
      edges = 0;
      expect_code = 0;
      expect_pass = 1'b0;
    end else if (synced === 1'b1) begin
      run++;
      if (run > WAIT) begin
        position = (run - WAIT - 1) % GATE;
        if (rise === 1'b1) edges++;
        if (position == GATE - 1) begin
          expect_code = edges > 63 ? 63 : edges;
          expect_pass = lim_lo <= expect_code && expect_code <= lim_hi;
          edges = 0;
          gates++;
        end
      end
    end else begin
      model_ready = 1'b0;
    end
  end

  // CHECKER
  task automatic fail(string what);
    failures++;
    if (failures <= 20)
      $display("FAIL %0.3f ns: %s (code %0d pass %b)", $realtime, what, code, pass);
  endtask

  always @(negedge clk) begin
    if (model_ready) begin
      // Icarus 13 calls any concatenation unknown, so test each output alone
      if ($isunknown(code) || $isunknown(pass)) begin
        x_outputs++;
        fail("unknown output");
      end else if (code !== 6'(expect_code) || pass !== expect_pass) begin
        fail($sformatf("model expects code %0d pass %b", expect_code, expect_pass));
      end
    end
  end

  // STIMULUS HELPERS
  task automatic clocks(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic expect_outputs(int want_code, bit want_pass, string what);
    if (code !== 6'(want_code) || pass !== want_pass)
      fail($sformatf("%s: expected code %0d pass %b", what, want_code, want_pass));
  endtask

  task automatic set_carrier(real period_ns);
    @(posedge carrier);
    half_period = period_ns / 2.0;
  endtask

  // Raise TEST after three clocks low, then wait for the end of the first gate.
  task automatic restart();
    @(negedge clk) test = 1'b0;
    clocks(3);
    test = 1'b1;
    clocks(VALID);
  endtask

  // Run one more gate back to back, so the outputs show it.
  task automatic next_gate();
    clocks(GATE);
  endtask

  // TESTS
  real fast_periods[5] = '{47.0, 61.0, 64.0, 110.0, 126.0};
  int  seed = 7;

  initial begin
    // reset from power-up, with TEST high and every register unknown
    clocks(5);
    test = 1'b0;
    clocks(3);
    if ($isunknown(code) || $isunknown(pass)) begin
      x_outputs++;
      fail("unknown output after three clocks of TEST low");
    end
    expect_outputs(0, 1'b0, "reset");

    // first gate, 1 MHz carrier, valid exactly at the first load
    test = 1'b1;
    clocks(VALID - 1);
    expect_outputs(0, 1'b0, "one clock before the first load");
    clocks(1);
    expect_outputs(16, 1'b1, "first gate");

    // back-to-back gates lose and repeat no edge
    repeat (4) begin
      next_gate();
      expect_outputs(16, 1'b1, "back-to-back gate");
    end

    // window edges, in both orders
    lim_lo = 16; lim_hi = 16; next_gate(); expect_outputs(16, 1'b1, "count on both limits");
    lim_lo = 17; lim_hi = 32; next_gate(); expect_outputs(16, 1'b0, "count one below lim_lo");
    lim_lo = 8;  lim_hi = 15; next_gate(); expect_outputs(16, 1'b0, "count one above lim_hi");
    lim_lo = 16; lim_hi = 63; next_gate(); expect_outputs(16, 1'b1, "count on lim_lo");
    lim_lo = 0;  lim_hi = 16; next_gate(); expect_outputs(16, 1'b1, "count on lim_hi");
    lim_lo = 17; lim_hi = 16; next_gate(); expect_outputs(16, 1'b0, "lim_lo above lim_hi");
    lim_lo = 32; lim_hi = 8;  next_gate(); expect_outputs(16, 1'b0, "limits swapped");
    lim_lo = 63; lim_hi = 0;  next_gate(); expect_outputs(16, 1'b0, "limits at the far ends, swapped");

    // pass follows the count being loaded, not the previous code
    lim_lo = 8; lim_hi = 32;
    set_carrier(400.0);
    restart();
    expect_outputs(40, 1'b0, "first gate above the window");
    set_carrier(1000.0);
    next_gate();
    next_gate();
    expect_outputs(16, 1'b1, "back inside the window");

    // saturation
    set_carrier(250.0);
    restart();
    expect_outputs(63, 1'b0, "64 edges saturate");
    lim_hi = 63;
    set_carrier(125.0);
    next_gate();
    next_gate();
    expect_outputs(63, 1'b1, "128 edges saturate");
    set_carrier(254.0);  // 62 or 63 edges, depending on phase
    next_gate();
    next_gate();

    // no carrier
    lim_lo = 0; lim_hi = 0;
    running = 1'b0;
    restart();
    expect_outputs(0, 1'b1, "no carrier, window at zero");
    lim_lo = 1; next_gate(); expect_outputs(0, 1'b0, "no carrier, lim_lo at one");
    running = 1'b1;
    lim_lo = 8; lim_hi = 32;
    set_carrier(1000.0);

    // TEST falling in the middle of a gate
    restart();
    clocks(GATE / 2);
    test = 1'b0;
    clocks(2);
    expect_outputs(16, 1'b1, "two clocks after TEST falls");
    clocks(1);
    expect_outputs(0, 1'b0, "three clocks after TEST falls");
    clocks(10);
    test = 1'b1;
    clocks(VALID - 1);
    expect_outputs(0, 1'b0, "restart, one clock before the first load");
    clocks(1);
    expect_outputs(16, 1'b1, "restart, first gate");

    // TEST low for one clock only also clears, and restarts the wait
    clocks(GATE / 3);
    test = 1'b0;
    clocks(1);
    test = 1'b1;
    clocks(2);
    expect_outputs(0, 1'b0, "cleared by one clock of TEST low");
    clocks(VALID - 3);
    expect_outputs(0, 1'b0, "after the glitch, one clock before the first load");
    clocks(1);
    expect_outputs(16, 1'b1, "after the glitch, first gate");

    // carrier faster than half the clock counts its alias
    lim_lo = 0; lim_hi = 63;
    foreach (fast_periods[i]) begin
      real frequency, alias_mhz;
      int  want;
      set_carrier(fast_periods[i]);
      next_gate();
      next_gate();
      frequency = 1000.0 / fast_periods[i];
      alias_mhz = frequency - 16.0 * $floor(frequency / 16.0 + 0.5);
      if (alias_mhz < 0.0) alias_mhz = -alias_mhz;
      want = $rtoi(alias_mhz * 16.0 + 0.5);
      if (want > 63) want = 63;
      if (code > want + 1 || code + 1 < want)
        fail($sformatf("carrier period %0.1f ns: alias gives about %0d", fast_periods[i], want));
    end

    // seeded random carrier and window, gates back to back
    repeat (40) begin
      set_carrier(real'(100 + {$random(seed)} % 1901));  // whole nanoseconds
      lim_lo = 6'($random(seed));
      lim_hi = 6'($random(seed));
      next_gate();
    end

    clocks(4);
    if (gates < 60) fail($sformatf("only %0d gates checked", gates));
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
