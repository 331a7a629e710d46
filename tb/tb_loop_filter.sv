`timescale 1ps/1fs
// Directed checks of the loop filter, its clamps and its delta-sigma modulator.
module tb_loop_filter;

  localparam int ONE = 4096;                 // word LSBs per fine unit

  logic               clk_ref       = 1'b0;
  logic               rst_n         = 1'b0;
  logic signed [11:0] phase         = '0;
  logic [7:0]         alpha         = 8'd12;
  logic [7:0]         rho           = 8'd20;
  logic               load          = 1'b0;
  logic [17:0]        load_word     = '0;
  logic               hold          = 1'b0;
  logic               gear          = 1'b0;
  logic               coast         = 1'b0;
  logic               zone_step     = 1'b0;
  logic               integral_only = 1'b0;
  logic [17:0]        integral;
  logic [17:0]        word;
  logic [5:0]         count;
  logic [47:0]        fine;

  int failures = 0;
  int cases    = 0;

  always #2000 clk_ref = ~clk_ref;

  loop_filter dut (.*);

  task automatic check(input logic condition, input string label);
    cases++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t: word %0d (%0.4f) count %0d", label, $time, word, word / 4096.0, count);
    end
  endtask

  // One reference cycle: the phase changes on the falling edge, as it does
  // behind tdc_decode, and outputs are read after the next rising edge.
  task automatic cycle(input int value);
    @(negedge clk_ref);
    phase = 12'(value);
    @(posedge clk_ref);
    #10;
  endtask

  task automatic preset_word(input int sixteenths);
    @(negedge clk_ref);
    load_word = 18'(sixteenths * 256);
    load   = 1'b1;
    @(posedge clk_ref);
    #10;
    @(negedge clk_ref);
    load  = 1'b0;
    phase = '0;
  endtask

  // THERMOMETER MONITOR

  always @(posedge clk_ref) begin
    #20;
    if (rst_n && fine !== 48'((49'd1 << count) - 1)) begin
      failures++;
      $display("FAIL thermometer %b for count %0d", fine, count);
    end
  end

  int total, lowest, highest;
  int previous, held;

  initial begin
    #5000 rst_n = 1'b1;

    // PRESET

    preset_word(24 * 16 + 8);
    check(word == 18'((24 * 16 + 8) * 256), "preset word");
    check(integral == 18'((24 * 16 + 8) * 256), "preset integral");

    // ONE STEP, EXACT

    cycle(13);
    check(integral == 18'((24 * 16 + 8) * 256 + 20 * 13), "integral step");
    check(word == 18'((24 * 16 + 8) * 256 + 20 * 13 + 12 * 13 * 64), "word step");
    cycle(-13);
    check(word == 18'((24 * 16 + 8) * 256 - 12 * 13 * 64), "word step back");

    // SIGN OF THE CORRECTION

    preset_word(24 * 16);
    total = 0;
    for (int i = 0; i < 16; i++) begin
      cycle(10);
      total += count;
    end
    check(total > 24 * 16 + 16 && word > 18'(24 * ONE), "late phase raises the word");
    previous = word;
    cycle(10);
    check(word > previous, "integral keeps rising");
    preset_word(24 * 16);
    total = 0;
    for (int i = 0; i < 16; i++) begin
      cycle(-10);
      total += count;
    end
    check(total < 24 * 16 - 16 && word < 18'(24 * ONE), "early phase lowers the word");

    // HOLD

    cycle(5);
    @(negedge clk_ref);
    hold = 1'b1;
    previous = word;
    held     = integral;
    for (int i = 0; i < 8; i++) begin
      cycle(40);
      check(word == 18'(previous), "hold keeps the word");
    end
    cycle(-40);
    check(integral == 18'(held), "hold keeps the integral");
    @(negedge clk_ref);
    hold = 1'b0;
    cycle(40);
    check(word > 18'(previous), "release moves the word");

    // WIDE PHASE AND PROPORTIONAL PATH OFF

    alpha = 8'd2;
    preset_word(24 * 16);
    cycle(600);
    check(integral == 18'(24 * ONE + 20 * 600), "wide phase integral step");
    check(word == 18'(24 * ONE + 20 * 600 + 2 * 600 * 64), "wide phase word step");
    cycle(-2000);
    check(word == '0, "wide early phase clamps at 0");
    alpha = 8'd12;
    preset_word(24 * 16);
    @(negedge clk_ref);
    integral_only = 1'b1;
    cycle(13);
    check(word == 18'(24 * ONE + 20 * 13) && word == integral, "proportional path off");
    @(negedge clk_ref);
    integral_only = 1'b0;

    // LOAD WINS OVER HOLD

    @(negedge clk_ref);
    hold = 1'b1;
    preset_word(30 * 16 + 3);
    check(word == 18'((30 * 16 + 3) * 256) && integral == word, "load while held");
    cycle(30);
    check(word == 18'((30 * 16 + 3) * 256), "held after the load");
    @(negedge clk_ref);
    hold = 1'b0;
    load_word = 18'h3ffff;
    load = 1'b1;
    @(posedge clk_ref);
    #10;
    check(word == 18'(48 * ONE), "load above 48 clamps");
    @(negedge clk_ref);
    load = 1'b0;

    // CLAMPS

    alpha = 8'd255;
    rho   = 8'd255;
    for (int i = 0; i < 64; i++)
      cycle(64);
    check(word == 18'(48 * ONE) && integral == 18'(48 * ONE), "clamp at 48");
    check(count == 6'd48 && fine == '1, "all units on at 48");
    cycle(-1);
    check(integral == 18'(48 * ONE - 255), "no windup above 48");
    for (int i = 0; i < 64; i++)
      cycle(-52);
    check(word == '0 && integral == '0, "clamp at 0");
    check(count == 6'd0 && fine == '0, "all units off at 0");
    cycle(1);
    check(integral == 18'(255), "no windup below 0");

    // DELTA-SIGMA WHILE HELD

    // The held word must keep its fraction on average, as during a gain
    // ramp, for every one of the 16 fractions.
    for (int fraction = 0; fraction < 16; fraction++) begin
      preset_word(30 * 16 + fraction);
      @(negedge clk_ref);
      hold = 1'b1;
      cycle(7);
      total = 0;
      for (int i = 0; i < 16; i++) begin
        cycle(-7);
        total += count;
      end
      check(total == 30 * 16 + fraction, $sformatf("held dither average 30 + %0d/16", fraction));
      @(negedge clk_ref);
      hold = 1'b0;
    end

    // ACQUISITION GEAR

    // alpha 12 becomes 18 and rho 20 becomes 160, so a phase of 64 moves
    // the integrator by 2.5 units and puts 18 units on the word.
    alpha = 8'd12;
    rho   = 8'd20;
    preset_word(20 * 16);
    @(negedge clk_ref);
    gear = 1'b1;
    cycle(64);
    check(integral == 18'(20 * ONE + 160 * 64), "geared integral step");
    check(word == 18'(20 * ONE + 160 * 64 + 18 * 64 * 64), "geared proportional path");
    @(negedge clk_ref);
    gear = 1'b0;
    preset_word(20 * 16);
    cycle(64);
    check(word == 18'(20 * ONE + 20 * 64 + 12 * 64 * 64), "gains back after the gear");

    // DELTA-SIGMA AVERAGE

    alpha = 8'd0;
    rho   = 8'd0;
    for (int fraction = 0; fraction < 16; fraction++) begin
      for (int base = 20; base <= 47; base += 27) begin
        preset_word(base * 16 + fraction);
        cycle(0);
        total = 0;
        lowest   = 99;
        highest  = 0;
        for (int i = 0; i < 16; i++) begin
          cycle(0);
          total += count;
          lowest  = (count < lowest) ? count : lowest;
          highest = (count > highest) ? count : highest;
        end
        check(total == base * 16 + fraction, $sformatf("dither average %0d + %0d/16", base, fraction));
        check(lowest >= base && highest <= base + 1, $sformatf("dither span %0d + %0d/16", base, fraction));
      end
    end
    preset_word(48 * 16);
    cycle(0);
    check(count == 6'd48, "preset 48 gives 48");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "loop_filter failed");
    $finish;
  end

endmodule
