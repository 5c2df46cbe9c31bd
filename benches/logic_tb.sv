// decimator testbench on model bitstreams
`timescale 1ns / 1ps

module logic_tb;

  localparam int MaxBits = 1 << 17;
  localparam int MaxSegments = 16;
  localparam int MaxCodes = 256;
  localparam int ShownFailures = 10;

  logic clk = 1'b0;
  logic rst_n, spd, bs;
  logic [23:0] code;
  logic valid;
  realtime half_period = 500ns;

  sonde_digital dut (
      .clk(clk),
      .rst_n(rst_n),
      .spd(spd),
      .bs(bs),
      .code(code),
      .valid(valid)
  );

  always #(half_period) clk = ~clk;

  int segments;
  int segment_speed[MaxSegments];
  int segment_bits[MaxSegments];
  int segment_codes[MaxSegments];
  string segment_end[MaxSegments];
  logic bit_memory[MaxBits];
  int unsigned code_memory[MaxCodes];

  string case_path, case_name, vcd_path;
  int failures = 0, compared = 0, clocks = 0;
  int seed = 7;
  logic [23:0] held;

  function automatic int ratio_of(input int speed);
    return speed ? 1024 : 2048;
  endfunction

  function automatic realtime half_of(input int speed);
    return speed ? 500ns : 2000ns;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= ShownFailures) $display("FAIL %s: %s", case_name, message);
  endtask

  // read a case written by benches/logic_cases.py; anything unexpected stops the run
  task automatic load();
    int fd, items, words, ones, count, position, codes_at, word_index;
    string line, keyword, end_word;
    logic [63:0] word;
    fd = $fopen(case_path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", case_path);
    if ($fgets(line, fd) == 0 || line.substr(0, 11) != "# Generated ") $fatal(1, "%s: no generator header", case_path);
    segments = 0;
    position = 0;
    codes_at = 0;
    while ($fgets(line, fd) != 0) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if (segments == MaxSegments) $fatal(1, "%s: too many segments", case_path);
      items = $sscanf(line, "%s %d %d %d %d %s", keyword, segment_speed[segments], segment_bits[segments], ones,
                      segment_codes[segments], end_word);
      if (items != 6 || keyword != "segment") $fatal(1, "%s: bad segment line: %s", case_path, line);
      if (segment_speed[segments] != 0 && segment_speed[segments] != 1) $fatal(1, "%s: bad speed", case_path);
      if (segment_bits[segments] <= 0 || position + segment_bits[segments] > MaxBits)
        $fatal(1, "%s: bad bit count", case_path);
      if (end_word != "speed" && end_word != "reset" && end_word != "end") $fatal(1, "%s: bad end %s", case_path, end_word);
      segment_end[segments] = end_word;
      count = segment_bits[segments] / ratio_of(segment_speed[segments]) - 2;
      if (segment_codes[segments] != (count > 0 ? count : 0)) $fatal(1, "%s: code count does not fit the bits", case_path);
      if (codes_at + segment_codes[segments] > MaxCodes) $fatal(1, "%s: too many codes", case_path);

      // bits, 64 a line
      words = (segment_bits[segments] + 63) / 64;
      count = 0;
      for (word_index = 0; word_index < words; word_index++) begin
        if ($fgets(line, fd) == 0 || line.len() != 17 || $sscanf(line, "%h", word) != 1 || $isunknown(word))
          $fatal(1, "%s: bad bit word: %s", case_path, line);
        for (int bit_index = 0; bit_index < 64; bit_index++)
          if (word_index * 64 + bit_index < segment_bits[segments]) begin
            bit_memory[position + word_index * 64 + bit_index] = word[63-bit_index];
            count += word[63-bit_index];
          end
      end
      if (count != ones) $fatal(1, "%s: %0d ones read, %0d stated", case_path, count, ones);
      position += segment_bits[segments];

      // reference codes
      for (int index = 0; index < segment_codes[segments]; index++) begin
        if ($fgets(line, fd) == 0 || $sscanf(line, "%d", code_memory[codes_at]) != 1 || code_memory[codes_at] >= 1 << 24)
          $fatal(1, "%s: bad code line: %s", case_path, line);
        codes_at++;
      end
      segments++;
    end
    $fclose(fd);
    if (segments == 0 || segment_end[segments-1] != "end") $fatal(1, "%s: the case does not end", case_path);
  endtask

  // outputs in mid-cycle after clock n of a segment: valid once a conversion from the third on
  task automatic check(input int n, input int ratio, input int first_code, input int code_count, inout int next_code);
    bit due;
    due = (n + 1) % ratio == 0 && (n + 1) / ratio >= 3;
    if (valid !== due) fail($sformatf("clock %0d of R = %0d: valid %b, expected %b", n, ratio, valid, due));
    if (due) begin
      if (next_code >= code_count) fail($sformatf("clock %0d: a code past the reference's", n));
      else if (code !== code_memory[first_code+next_code])
        fail($sformatf("clock %0d of R = %0d: code %0d, reference %0d", n, ratio, code, code_memory[first_code+next_code]));
      compared++;
      next_code++;
      held = code;
    end else if (code !== held) fail($sformatf("clock %0d: code moved from %0d to %0d without valid", n, held, code));
  endtask

  task automatic check_in_reset(input string where);
    if (valid !== 1'b0 || code !== 24'd0) fail($sformatf("%s: valid %b, code %0d in reset", where, valid, code));
  endtask

  initial begin
    int position, first_code, next_code, ratio;
    if (!$value$plusargs("case=%s", case_path)) $fatal(1, "no +case=");
    if (!$value$plusargs("name=%s", case_name)) case_name = case_path;
    load();

    // switching activity for the flow's power report
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      $dumpfile(vcd_path);
      $dumpvars(2, dut);
    end

    // power-up: inputs unknown, the reset pin low, spd known after its two synchroniser flops
    rst_n = 1'bx;
    spd = 1'bx;
    bs = 1'bx;
    half_period = half_of(segment_speed[0]);
    #(half_period / 3) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #2ns spd = 1'(segment_speed[0]);
    @(negedge clk);
    #3ns bs = 1'b0;
    repeat (4) begin
      @(negedge clk);
      check_in_reset("power-up");
    end
    @(posedge clk);
    #2ns rst_n = 1'b1;

    position = 0;
    first_code = 0;
    for (int segment = 0; segment < segments; segment++) begin
      ratio = ratio_of(segment_speed[segment]);
      next_code = 0;
      held = '0;

      // bs changes a few ns after clk falls, from the first clock after the restart on
      for (int n = 0; n < segment_bits[segment]; n++) begin
        @(negedge clk);
        if (n > 0) check(n - 1, ratio, first_code, segment_codes[segment], next_code);
        #3ns bs = bit_memory[position+n];
        @(posedge clk);
        clocks++;
      end
      @(negedge clk);
      check(segment_bits[segment] - 1, ratio, first_code, segment_codes[segment], next_code);
      #3ns bs = 1'($random(seed));
      if (next_code != segment_codes[segment])
        fail($sformatf("segment %0d: %0d codes given, %0d in the reference", segment, next_code, segment_codes[segment]));
      position += segment_bits[segment];
      first_code += segment_codes[segment];

      // restart as the clock generator makes it
      if (segment_end[segment] == "speed") begin
        @(posedge clk);
        #2ns begin
          spd = 1'(segment_speed[segment+1]);
          rst_n = 1'b0;
          half_period = half_of(segment_speed[segment+1]);
        end
        #1ns bs = 1'b0;
        repeat (4) begin
          @(negedge clk);
          check_in_reset("speed change");
          @(posedge clk);
        end
        #2ns rst_n = 1'b1;
      end else if (segment_end[segment] == "reset") begin
        #(half_period / 2) begin
          rst_n = 1'b0;
          bs = 1'b0;
        end
        #1ns check_in_reset("asynchronous reset");
        repeat (6) begin
          @(negedge clk);
          check_in_reset("reset");
          @(posedge clk);
        end
        #2ns rst_n = 1'b1;
      end
    end

    $display("case %s: segments %0d, clocks %0d, codes compared %0d, failures %0d", case_name, segments, clocks, compared,
             failures);
    $finish;
  end

endmodule
