`timescale 1ns / 1ps
// The decimator as ngspice's d_cosim sees it: one input vector and one output vector, since the port
// order of d_cosim's vectors follows the vectors and not the names. d_cosim's first node on each side
// is the vector's most significant bit.
module full_conversion_top (
    input  logic [3:0]  pins,    // clk, rstb, spd, bs: sonde's pins
    output logic [24:0] result   // valid, code[23:0]
);

  logic clk, rstb, spd, bs;
  logic [23:0] code;
  logic valid;

  assign {clk, rstb, spd, bs} = pins;
  assign result = {valid, code};

  sonde_digital dut (
      .clk  (clk),
      .rst_n(rstb),
      .spd  (spd),
      .bs   (bs),
      .code (code),
      .valid(valid)
  );

  // A record for the bench: the clocks taken since the restart and the ones that the first integrator
  // has summed, every 16 clocks, read on the falling edge when both have settled, and each strobe.
  // The file is written in ngspice's working folder, the run's own.
  integer record;
  initial record = $fopen("full_conversion_rtl.txt", "w");

  logic [31:0] taken;
  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) taken <= '0;
    else taken <= taken + 32'd1;
  end

  always @(negedge clk) begin
    if (rstb && taken[3:0] == 4'd0 && taken != 0) begin
      $fdisplay(record, "rtl_monitor %0d %0d %0d %0d %0d", taken, dut.integrator1, dut.integrator3, valid, code);
      $fflush(record);
    end
  end

  always @(posedge valid) begin
    $fdisplay(record, "rtl_valid %0d %0d", taken, code);
    $fflush(record);
  end

endmodule
