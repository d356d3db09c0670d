`timescale 1ns/1ps

module abord_seq (
    input  logic       clkd,
    input  logic       rst_n,
    input  logic       range_pin,
    input  logic       cmp,
    input  logic [7:0] d,
    output logic [3:0] lsb_load,
    output logic [3:0] msb_load,
    output logic [3:0] msb_sub,
    output logic [3:0] half,
    output logic [4:0] trim4,
    output logic [4:0] trim5,
    output logic [4:0] trim6,
    output logic [4:0] trim7,
    output logic       reset,
    output logic       dump_join,
    output logic       comp_en,
    output logic       range_q,
    output logic       ready,
    output logic       calfail
);

  // reset release
  logic rst_meta_n, rst_sync_n;

  always_ff @(posedge clkd or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
    else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};

  // The range chain has no reset, so range_q already follows the pin while
  // rst_n is low and the bias has settled in the right range at release.
  logic range_meta, range_sync;

  always_ff @(posedge clkd) begin
    range_meta <= range_pin;
    range_sync <= range_meta;
    range_q    <= range_sync;
  end

  wire range_change = range_sync != range_q;

  // search state
  logic            searching;
  logic [1:0]      msb;
  logic [1:0]      settle;
  logic [3:0][4:0] trim;
  logic [7:0]      data;

  wire [4:0] code = trim[msb];
  wire       search_done = !cmp || code == 5'd31;

  // A wait of n clocks loads n - 1 into settle, because the edge that ends
  // the wait also starts the search at code 0.
  always_ff @(posedge clkd or negedge rst_sync_n)
    if (!rst_sync_n) begin
      searching <= 1'b0;
      msb       <= 2'd0;
      settle    <= 2'd3;
      trim      <= '0;
      ready     <= 1'b0;
      calfail   <= 1'b0;
      data      <= 8'd0;
    end else if (range_change) begin
      searching <= 1'b0;
      msb       <= 2'd0;
      settle    <= 2'd3;
      trim      <= '0;
      ready     <= 1'b0;
      calfail   <= 1'b0;
    end else if (ready) begin
      data <= d;
    end else if (!searching) begin
      if (settle == 2'd0) searching <= 1'b1;
      else                settle    <= settle - 2'd1;
    end else if (!search_done) begin
      trim[msb] <= code + 5'd1;
    end else begin
      searching <= 1'b0;
      if (code == 5'd0 || code == 5'd31) calfail <= 1'b1;
      if (msb == 2'd3) begin
        ready <= 1'b1;
        data  <= d;
      end else begin
        msb    <= msb + 2'd1;
        settle <= msb == 2'd0 ? 2'd1 : 2'd0;
      end
    end

  // steering
  assign lsb_load  = ready ? data[3:0] : 4'b0000;
  assign msb_load  = ready ? data[7:4] : 4'b1110 << msb;
  assign msb_sub   = ready ? 4'b0000   : 4'b0001 << msb;
  assign half      = msb_sub;
  assign {trim7, trim6, trim5, trim4} = trim;

  assign reset     = clkd & !ready;
  // The dump join is also closed while the reset is held, so that the bleed and both halves pull the
  // mirror's input node down from the supply at start-up (design notes, start-up in the 0.5 uA range).
  assign dump_join = ready | !rst_sync_n;
  assign comp_en   = !ready;

endmodule
