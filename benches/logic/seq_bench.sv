`timescale 1ns/1ps

module seq_bench;

  logic       clk = 1'b0;
  logic       clkd = 1'b0;
  logic       rst_n = 1'b0;
  logic       range_pin = 1'b1;
  logic       cmp = 1'b0;
  logic [7:0] d = 8'd0;
  int         delay_ns = 80;

  logic [3:0] lsb_load, msb_load, msb_sub, half;
  logic [4:0] trim4, trim5, trim6, trim7;
  logic       reset, dump_join, comp_en, range_q, ready, calfail;

  abord_seq dut (.*);

  // clocks and data
  always #500 clk = !clk;
  always @(clk) clkd <= #(delay_ns) clk;
  always @(negedge clk) d <= d + 8'd37;

  // calibration model, each shortfall in trim steps against the reference that its search sees
  real shortfall_high [0:3];
  real shortfall_low  [0:3];
  wire [3:0][4:0] trim = {trim7, trim6, trim5, trim4};

  function automatic real shortfall(input int k);
    return range_q ? shortfall_high[k] : shortfall_low[k];
  endfunction

  // The cell under test is short while its shortfall, less its code and its half-step,
  // is positive. Unknowns are caught with ^ because $isunknown in Icarus 13 returns 1 for
  // a variable select here even when every bit is known.
  function automatic logic cell_short();
    logic [4:0] code;
    for (int k = 0; k < 4; k++)
      if (msb_sub === 4'b0001 << k) begin
        code = trim[k];
        if ((^{range_q, code, half[k]}) === 1'bx) return 1'bx;
        return shortfall(k) - code - (half[k] ? 0.5 : 0.0) > 0.0;
      end
    return 1'bx;
  endfunction

  // first code at which the cell is no longer short, at most 31
  function automatic int expected_code(input int k);
    int code;
    code = 0;
    while (code < 31 && shortfall(k) - code - 0.5 > 0.0) code++;
    return code;
  endfunction

  // comparator fires on CLK and holds its latch while disabled
  always @(posedge clk)
    if (comp_en === 1'b1) cmp <= cell_short();

  // checking state
  typedef enum {HELD, RELEASED, SEARCHING, CONVERTING} phase_t;
  phase_t     phase = HELD;
  int         failures = 0;
  int         checks = 0;
  int         case_number = 0;
  int         edges = 0;
  int         origin = 0;
  string      origin_name = "reset release";
  int         plan_count = 0;
  int         restarts = 0;
  int         readies = 0;
  int         searched = 0;
  int         last_end = 0;
  logic [4:0] codes [0:3];
  logic       calfail_expected = 1'b0;
  logic [7:0] sampled = 8'd0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL case %0d, clkd %0d ns, %0.3f us: %s", case_number, delay_ns, $realtime / 1000.0, what);
    end
  endtask

  task automatic restart(input string cause);
    check(edges - origin <= 4, $sformatf("%s acted on %0d clocks after the %s, allowed 4",
                                         cause, edges - origin, origin_name));
    check(ready === 1'b0, $sformatf("READY not low on the edge of the %s", cause));
    check(trim === '0, $sformatf("trim codes %h not cleared on the %s", trim, cause));
    check(calfail === 1'b0, $sformatf("CALFAIL not cleared on the %s", cause));
    if (cause == "range change" && phase == CONVERTING)
      $display("case %0d, clkd %0d ns: range_q changed %0d clocks after the %s, in conversion",
               case_number, delay_ns, edges - origin, origin_name);
    else if (cause == "range change")
      $display("case %0d, clkd %0d ns: range_q changed %0d clocks after the %s, in calibration of bit %0d",
               case_number, delay_ns, edges - origin, origin_name, searched + 4);
    phase = SEARCHING;
    searched = 0;
    last_end = edges;
    calfail_expected = 1'b0;
    restarts++;
  endtask

  task automatic search_end(input logic [3:0] cell_before);
    int         k, want, settle;
    logic [4:0] code;
    k = searched > 3 ? 3 : searched;
    code = trim[k];
    want = expected_code(k);
    settle = k == 0 ? 4 : k == 1 ? 2 : 1;
    check(cell_before === 4'b0001 << k,
          $sformatf("search of cells %b ended, bit %0d expected", cell_before, k + 4));
    check(code === want, $sformatf("bit %0d latched code %0d, expected %0d", k + 4, code, want));
    check(edges - last_end === settle + code + 1,
          $sformatf("bit %0d took %0d clocks, expected a wait of %0d and %0d search clocks",
                    k + 4, edges - last_end, settle, code + 1));
    codes[k] = code;
    if (code === 5'd0 || code === 5'd31) calfail_expected = 1'b1;
    last_end = edges;
    searched++;
  endtask

  task automatic ready_rise();
    int count;
    count = edges - origin;
    check(searched == 4, $sformatf("READY rose after %0d of 4 searches", searched));
    check(count <= 140, $sformatf("%0d clocks from %s to READY, limit 140", count, origin_name));
    // The plan's totals are its worst case, with up to 4 clocks for the pin's edge and the
    // synchroniser. The sequencer takes 2 edges after reset release and 3 after a RANGE edge.
    if (plan_count != 0) begin
      check(count <= plan_count, $sformatf("%0d clocks from %s to READY, plan's worst case %0d",
                                           count, origin_name, plan_count));
      check(count == (origin_name == "reset release" ? 2 : 3) + 8 + codes[0] + codes[1] + codes[2] + codes[3] + 4,
            $sformatf("%0d clocks from %s to READY with codes %0d %0d %0d %0d", count, origin_name,
                      codes[0], codes[1], codes[2], codes[3]));
    end
    check(range_q === range_pin, "range_q differs from RANGE when READY rises");
    $display("case %0d, clkd %0d ns, RANGE %b: codes %0d %0d %0d %0d, CALFAIL %b, %0d clocks from %s to READY",
             case_number, delay_ns, range_pin, codes[0], codes[1], codes[2], codes[3], calfail,
             count, origin_name);
    phase = CONVERTING;
    readies++;
  endtask

  // steering and control outputs, checked on both edges of CLKD
  task automatic levels();
    int k;
    k = phase == SEARCHING ? (searched > 3 ? 3 : searched) : 0;
    if (phase == CONVERTING) begin
      check(ready === 1'b1, "READY low in conversion");
      check(lsb_load === sampled[3:0], $sformatf("lsb_load %b in conversion, D sampled %b", lsb_load, sampled[3:0]));
      check(msb_load === sampled[7:4], $sformatf("msb_load %b in conversion, D sampled %b", msb_load, sampled[7:4]));
      check(msb_sub === 4'b0000, $sformatf("msb_sub %b in conversion", msb_sub));
      check(half === 4'b0000, $sformatf("half %b in conversion", half));
      check(reset === 1'b0, "reset switch driven in conversion");
      check(dump_join === 1'b1, "dump join open in conversion");
      check(comp_en === 1'b0, "comparator enabled in conversion");
    end else begin
      check(ready === 1'b0, "READY high during calibration");
      check(lsb_load === 4'b0000, $sformatf("lsb_load %b during calibration of bit %0d", lsb_load, k + 4));
      check(msb_sub === 4'b0001 << k, $sformatf("msb_sub %b during calibration of bit %0d", msb_sub, k + 4));
      check(half === 4'b0001 << k, $sformatf("half %b during calibration of bit %0d", half, k + 4));
      check(msb_load === 4'b1111 << (k + 1), $sformatf("msb_load %b during calibration of bit %0d", msb_load, k + 4));
      check(reset === clkd, $sformatf("reset %b with CLKD %b during calibration", reset, clkd));
      check(comp_en === 1'b1, "comparator disabled during calibration");
      if (phase == HELD) begin
        check(dump_join === 1'b1, "dump join open while RST_N is low");
        check(calfail === 1'b0, "CALFAIL high while RST_N is low");
      end
      if (phase == SEARCHING) check(dump_join === 1'b0, "dump join closed during calibration");
    end
  endtask

  always @(posedge clkd) begin : monitor
    logic [7:0] d_before;
    logic [3:0] cell_before;
    logic       ready_before, range_before, join_before;
    d_before = d;
    cell_before = msb_sub;
    ready_before = ready;
    range_before = range_q;
    join_before = dump_join;
    edges++;
    #1;

    if (phase != HELD) begin
      if (range_q !== range_before) restart("range change");
      else if (phase == RELEASED && join_before === 1'b1 && dump_join === 1'b0) restart("reset release");
      else begin
        if (ready_before === 1'b1 && ready !== 1'b1) check(1'b0, "READY fell with no change of range_q");
        if (phase == SEARCHING && (msb_sub !== cell_before || ready === 1'b1)) begin
          search_end(cell_before);
          if (ready === 1'b1) ready_rise();
        end
      end
      if (phase == RELEASED && edges - origin == 5) check(1'b0, "dump join still closed 5 clocks after reset release");
      if (ready === 1'b1) sampled = d_before;

      if (phase == SEARCHING)
        for (int j = 0; j < 4; j++)
          if (j < searched) check(trim[j] === codes[j], $sformatf("bit %0d code moved to %0d after its search", j + 4, trim[j]));
          else if (j > searched) check(trim[j] === 5'd0, $sformatf("bit %0d code %0d ahead of its search", j + 4, trim[j]));
      if (phase == CONVERTING)
        for (int j = 0; j < 4; j++)
          check(trim[j] === codes[j], $sformatf("bit %0d code moved to %0d in conversion", j + 4, trim[j]));
      if (phase == SEARCHING || phase == CONVERTING)
        check(calfail === calfail_expected, $sformatf("CALFAIL %b, expected %b", calfail, calfail_expected));
    end

    levels();
  end

  always @(negedge clkd) begin
    #1;
    levels();
  end

  // stimulus, every pin edge 10 ns after a CLKD edge unless stated
  task automatic shortfalls(input real high4, high5, high6, high7, low4, low5, low6, low7);
    shortfall_high[0] = high4;
    shortfall_high[1] = high5;
    shortfall_high[2] = high6;
    shortfall_high[3] = high7;
    shortfall_low[0] = low4;
    shortfall_low[1] = low5;
    shortfall_low[2] = low6;
    shortfall_low[3] = low7;
  endtask

  task automatic hold_reset(input int number, input logic level);
    @(posedge clkd) #10;
    case_number = number;
    rst_n = 1'b0;
    phase = HELD;
    range_pin = level;
    repeat (12) @(posedge clkd);
  endtask

  task automatic release_reset(input int plan);
    @(posedge clkd) #10;
    check(range_q === range_pin, "range_q does not follow RANGE at reset release");
    rst_n = 1'b1;
    origin = edges;
    origin_name = "reset release";
    plan_count = plan;
    phase = RELEASED;
  endtask

  task automatic change_range(input int number, input int plan);
    @(posedge clkd) #10;
    case_number = number;
    range_pin = !range_pin;
    origin = edges;
    origin_name = "RANGE edge";
    plan_count = plan;
  endtask

  // A pulse shorter than a clock, placed after a CLKD edge.
  task automatic range_pulse(input int number, input int offset_ns);
    @(posedge clkd) #(offset_ns);
    case_number = number;
    range_pin = !range_pin;
    origin = edges;
    origin_name = "RANGE pulse";
    plan_count = 0;
    #300 range_pin = !range_pin;
  endtask

  task automatic wait_ready();
    int previous;
    previous = readies;
    while (readies == previous && edges - origin < 200) @(posedge clkd) #2;
    check(readies != previous, $sformatf("READY not high 200 clocks after the %s", origin_name));
  endtask

  task automatic convert(input int clocks);
    repeat (clocks) @(posedge clkd);
  endtask

  task automatic run_cases();
    int seed, previous;
    real draw [0:7];

    // Every code at 15 and every code at 30 take at most 77 and 137 clocks by the count in
    // ABORD architecture, Calibration, from reset release or a RANGE edge.

    // nominal, every code at 15
    shortfalls(15.3, 14.55, 15.45, 14.8, 15.3, 14.55, 15.45, 14.8);
    hold_reset(1, 1'b1);
    release_reset(77);
    wait_ready();
    convert(20);

    // every code at 30, from reset release and from a RANGE edge in conversion
    shortfalls(30.2, 29.6, 30.45, 29.9, 29.7, 30.1, 29.55, 30.4);
    hold_reset(2, 1'b1);
    release_reset(137);
    wait_ready();
    convert(20);
    change_range(3, 137);
    wait_ready();
    convert(20);

    // bit 5 flips at code 0
    shortfalls(15.2, 0.3, 14.9, 15.4, 15.2, 0.3, 14.9, 15.4);
    hold_reset(4, 1'b0);
    release_reset(0);
    wait_ready();
    convert(10);

    // bit 6 reaches code 31 without a flip
    shortfalls(14.9, 15.2, 40.0, 15.1, 14.9, 15.2, 40.0, 15.1);
    hold_reset(5, 1'b1);
    release_reset(0);
    wait_ready();
    convert(10);

    // bit 4 flips at code 31
    shortfalls(31.2, 15.3, 14.8, 15.0, 31.2, 15.3, 14.8, 15.0);
    hold_reset(6, 1'b0);
    release_reset(0);
    wait_ready();
    convert(10);

    // codes 1 and 30 leave CALFAIL low
    shortfalls(30.3, 0.9, 1.4, 29.6, 30.3, 0.9, 1.4, 29.6);
    hold_reset(7, 1'b1);
    release_reset(0);
    wait_ready();
    convert(10);

    // RANGE change during the search of bit 6, then again in conversion
    shortfalls(14.7, 15.3, 16.2, 13.6, 17.4, 12.2, 15.8, 14.1);
    hold_reset(8, 1'b1);
    release_reset(0);
    convert(50);
    change_range(8, 0);
    wait_ready();
    convert(20);
    change_range(9, 0);
    wait_ready();
    convert(20);

    // A pulse across a CLKD edge is sampled: range_q pulses for one clock and
    // calibration restarts twice. One between CLKD edges is never seen.
    previous = restarts;
    range_pulse(10, 800);
    wait_ready();
    check(restarts == previous + 2, $sformatf("%0d restarts after a RANGE pulse across a CLKD edge, expected 2",
                                            restarts - previous));
    convert(20);
    previous = restarts;
    range_pulse(11, 100);
    convert(10);
    check(restarts == previous, "RANGE pulse between CLKD edges restarted calibration");
    check(ready === 1'b1, "READY low after a RANGE pulse between CLKD edges");
    $display("case 11, clkd %0d ns: %0d restarts after a 300 ns RANGE pulse between CLKD edges, READY %b",
             delay_ns, restarts - previous, ready);

    // fixed-seed shortfalls of 1 to 29 steps
    seed = 1;
    for (int number = 12; number < 18; number++) begin
      foreach (draw[i]) draw[i] = 1.0 + ($unsigned($random(seed)) % 2800) / 100.0;
      shortfalls(draw[0], draw[1], draw[2], draw[3], draw[4], draw[5], draw[6], draw[7]);
      hold_reset(number, number % 2);
      release_reset(0);
      wait_ready();
      convert(5);
      change_range(number, 0);
      wait_ready();
      convert(5);
    end
  endtask

  initial begin
    int delays [0:2];
    delays[0] = 80;
    delays[1] = 30;
    delays[2] = 150;
    foreach (delays[i]) begin
      // change the delay well clear of queued CLKD edges
      @(posedge clk) #200;
      delay_ns = delays[i];
      run_cases();
    end
    $display("17 cases at CLKD delays of 80, 30 and 150 ns, %0d checks, %0d CLKD edges", checks, edges);
    $display("checked: latched codes, search order and waits, CALFAIL, clocks to READY, READY and range_q");
    $display("on RANGE changes, D register, steering, reset, dump join and comparator enable on both CLKD edges");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
