// decimator reset test from unknown inputs
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int Conversions = 4;

  logic clk = 1'b0;
  logic rst_n, spd, bs;
  logic [23:0] code;
  logic valid;
  int unknowns = 0, samples = 0, valids = 0;
  int seed = 20261;

  sonde_digital dut (
      .clk(clk),
      .rst_n(rst_n),
      .spd(spd),
      .bs(bs),
      .code(code),
      .valid(valid)
  );

  always #500ns clk = ~clk;

  task automatic sample(input string where);
    samples++;
    if ($isunknown({code, valid})) begin
      unknowns++;
      if (unknowns <= 10) $display("UNKNOWN %s at %0t: code %h, valid %b", where, $realtime, code, valid);
    end
  endtask

  initial begin
    // every input unknown for a few clocks, then the reset pin falls in mid-cycle
    rst_n = 1'bx;
    spd = 1'bx;
    bs = 1'bx;
    repeat (3) @(posedge clk);
    #300ns rst_n = 1'b0;
    #1ns sample("reset asserted");

    // spd and bs stay unknown through most of the reset
    repeat (2) begin
      @(negedge clk);
      sample("reset, spd unknown");
    end
    #2ns spd = 1'b1;
    repeat (4) begin
      @(negedge clk);
      sample("reset, bs unknown");
    end
    @(posedge clk);
    #2ns rst_n = 1'b1;

    // random bits for a few conversions; every output known at every clock
    repeat (Conversions * 1024 + 10) begin
      @(negedge clk);
      sample("running");
      valids += valid;
      #3ns bs = 1'($random(seed));
    end

    // a second reset from a running state, and the outputs it leaves
    #100ns rst_n = 1'b0;
    bs = 1'bx;
    #1ns sample("second reset");
    repeat (3) begin
      @(negedge clk);
      sample("second reset");
    end

    $display("reset test: samples %0d, valid codes %0d, unknown outputs %0d", samples, valids, unknowns);
    $finish;
  end

endmodule
