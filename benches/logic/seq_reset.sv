`timescale 1ns/1ps

module seq_reset;

  logic       clk = 1'b0;
  logic       clkd = 1'b0;
  logic       rst_n;
  logic       range_pin;
  logic       cmp = 1'bx;
  logic [7:0] d;

  logic [3:0] lsb_load, msb_load, msb_sub, half;
  logic [4:0] trim4, trim5, trim6, trim7;
  logic       reset, dump_join, comp_en, range_q, ready, calfail;

  abord_seq dut (.*);

  // CLK runs from power-up, CLKD at the longest delay
  always #500 clk = !clk;
  always @(clk) clkd <= #150 clk;

  // comparator latch is unknown until it first fires, then every code stops at 15
  always @(posedge clk)
    if (comp_en === 1'b1)
      cmp <= (msb_sub[0] ? trim4 : msb_sub[1] ? trim5 : msb_sub[2] ? trim6 : trim7) < 5'd15;

  wire [41:0] outputs = {lsb_load, msb_load, msb_sub, half, trim4, trim5, trim6, trim7,
                         reset, dump_join, comp_en, range_q, ready, calfail};
  string names [0:41];
  logic [41:0] unknown = '0;

  task automatic look(input string when);
    for (int i = 0; i < 42; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!unknown[i]) $display("%s unknown %s", names[i], when);
        unknown[i] = 1'b1;
      end
  endtask

  initial begin
    int count;
    for (int i = 0; i < 4; i++) begin
      names[38 + i] = $sformatf("lsb_load[%0d]", i);
      names[34 + i] = $sformatf("msb_load[%0d]", i);
      names[30 + i] = $sformatf("msb_sub[%0d]", i);
      names[26 + i] = $sformatf("half[%0d]", i);
    end
    for (int i = 0; i < 5; i++) begin
      names[21 + i] = $sformatf("trim4[%0d]", i);
      names[16 + i] = $sformatf("trim5[%0d]", i);
      names[11 + i] = $sformatf("trim6[%0d]", i);
      names[6 + i]  = $sformatf("trim7[%0d]", i);
    end
    names[5] = "reset";
    names[4] = "dump_join";
    names[3] = "comp_en";
    names[2] = "range_q";
    names[1] = "ready";
    names[0] = "calfail";

    // RST_N low from power-up for the 10 us that the port table demands, D undriven
    rst_n = 1'b0;
    range_pin = 1'b1;
    d = 'x;
    #10000;
    look("at the end of the 10 us reset");
    count = 0;
    for (int i = 0; i < 42; i++) count += unknown[i];
    $display("%0d of 42 output bits unknown at 10 us", count);

    // release and run to conversion, looking on both edges of CLKD
    rst_n = 1'b1;
    d = 8'ha5;
    repeat (100) begin
      @(posedge clkd) #1 look("after reset release");
      @(negedge clkd) #1 look("after reset release");
    end
    $display("READY %b and codes %0d %0d %0d %0d 100 clocks after release", ready, trim4, trim5, trim6, trim7);

    count = 0;
    for (int i = 0; i < 42; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
