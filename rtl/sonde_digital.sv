// sinc3 decimator
module sonde_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        spd,
    input  logic        bs,
    output logic [23:0] code,
    output logic        valid
);

  // 3 log2(2048) + 1 bits: y reaches R^3 = 2^33, and every stage wraps modulo 2^34
  localparam int Width = 34;

  logic [10:0] count;
  logic [1:0] conversions;
  logic [Width-1:0] integrator1, integrator2, integrator3;
  logic [Width-1:0] delay3, delay1, delay2;
  logic [Width-1:0] next1, next2, next3, sample;
  logic [Width-1:0] comb1, comb2;
  // the shift drops y's low bits
  /* verilator lint_off UNUSEDSIGNAL */
  logic [Width-1:0] comb3;
  /* verilator lint_on UNUSEDSIGNAL */
  logic last;
  logic conversion_clk;
  logic [23:0] scaled;
  logic over;

  // integrate, each stage taking the new sum of the one before
  assign next1 = integrator1 + Width'(bs);
  assign next2 = integrator2 + next1;
  assign next3 = integrator3 + next2;

  // last clock of a conversion: count R - 1 (1023 or 2047)
  assign last  = (&count[9:0]) & (spd | count[10]);

  // differentiate once a conversion
  // The combs' input is held at zero between conversions, so their subtractors switch only then.
  assign sample = next3 & {Width{last}};
  assign comb1 = sample - delay3;
  assign comb2 = comb1 - delay1;
  assign comb3 = comb2 - delay2;

  // scale by 2^(24 - 3 log2 R) and hold R^3 to 2^24 - 1
  assign scaled = spd ? comb3[29:6] : comb3[32:9];
  assign over = spd ? comb3[30] : comb3[33];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= next1;
      integrator2 <= next2;
      integrator3 <= next3;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= count + 11'd1;
  end

  // clock the once-a-conversion registers only on the last clock: the kit's gate, latched while clk is low
  OPENROAD_CLKGATE conversion_gate (
      .CK (clk),
      .E  (last),
      .GCK(conversion_clk)
  );

  always_ff @(posedge conversion_clk or negedge rst_n) begin
    if (!rst_n) begin
      delay3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
    end else begin
      delay3 <= sample;
      delay1 <= comb1;
      delay2 <= comb2;
    end
  end

  // count conversions since the restart; the third is the first whole sinc3 window
  always_ff @(posedge conversion_clk or negedge rst_n) begin
    if (!rst_n) conversions <= '0;
    else if (conversions != 2'd2) conversions <= conversions + 2'd1;
  end

  always_ff @(posedge conversion_clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else if (conversions == 2'd2) code <= over ? 24'hff_ffff : scaled;
  end

  // valid is high for the one clock after each code lands, and code holds until the next
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) valid <= 1'b0;
    else valid <= last && conversions == 2'd2;
  end

endmodule
