`timescale 1ns / 1ps

module locsine_seq_tb;

  localparam real PERIOD = 3.125;
  localparam int STEPS = 16;
  localparam int REPORTED = 20;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n = 1'b1;
  wire [3:0] pos, neg, zero;
  wire [11:0] outputs = {pos, neg, zero};

  locsine_seq dut (
    .clk(clk),
    .rst_n(rst_n),
    .pos(pos),
    .neg(neg),
    .zero(zero)
  );

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int reset_glitches = 0;

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // reference model
  int step = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) step <= 0;
    else step <= (step + 1) % STEPS;

  // units on: 0, 1, 2, 3, 4, 3, 2, 1, positive for the first eight steps, then negative
  function automatic logic [11:0] expected(int index);
    int position;
    int units;
    logic [3:0] level;
    position = index % 8;
    units = position <= 4 ? position : 8 - position;
    level = 4'((1 << units) - 1);
    if (index < 8) return {level, 4'b0000, ~level};
    return {4'b0000, level, ~level};
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= REPORTED)
      $display("FAIL at %0.3f ns, step %0d: %s", $realtime, step, message);
  endtask

  // output moves between checks
  logic [11:0] last_outputs = 'x;
  logic [11:0] checked_outputs = 'x;
  int moves[12];

  // Reset clears the polarity and phase registers together, and with the kit's untimed models a pos
  // or neg bit can pulse on entry. The reset bench (benches/reset.sp) times that entry on the
  // kit-cell netlist in every step, so such a pulse is counted apart, and not failed, only on a pos or
  // neg bit that is off at the checks on either side of the entry.
  logic [11:0] off_at_entry = '0;

  always @(negedge rst_n)
    for (int bit_index = 4; bit_index < 12; bit_index++)
      off_at_entry[bit_index] = checked_outputs[bit_index] === 1'b0;

  always @(outputs) begin
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (outputs[bit_index] !== last_outputs[bit_index]) moves[bit_index]++;
    last_outputs = outputs;
    if (rst_n === 1'b1 && clk !== 1'b1)
      fail($sformatf("outputs moved while the clock was low (%b)", outputs));
  end

  // The polarity register is probed by name, because the kit's Verilog models carry no delays
  // and a glitch of the output gates need not reach the outputs. It must move half a cycle away
  // from every unit change, while every unit is off.
  realtime polarity_moved = -1.0e9;
  realtime units_moved = -1.0e9;
  int polarity_changes = 0;

  always @(dut.negative)
    if (rst_n === 1'b1) begin
      polarity_changes++;
      polarity_moved = $realtime;
      if (zero !== 4'b1111)
        fail($sformatf("polarity moved with units on (zero %b)", zero));
      if ($realtime - units_moved < PERIOD / 4)
        fail("polarity moved within a quarter cycle of a unit change");
    end

  always @(zero)
    if (rst_n === 1'b1) begin
      units_moved = $realtime;
      if ($realtime - polarity_moved < PERIOD / 4)
        fail("a unit changed within a quarter cycle of a polarity change");
    end

  task automatic check();
    logic [11:0] want;
    want = expected(step);
    checks++;

    for (int bit_index = 0; bit_index < 12; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown_outputs++;

    if (outputs !== want)
      fail($sformatf("pos %b neg %b zero %b, expected pos %b neg %b zero %b",
                     pos, neg, zero, want[11:8], want[7:4], want[3:0]));

    for (int bit_index = 0; bit_index < 12; bit_index++) begin
      if (moves[bit_index] > int'(outputs[bit_index] !== checked_outputs[bit_index])) begin
        if (off_at_entry[bit_index] && outputs[bit_index] === 1'b0) reset_glitches++;
        else fail($sformatf("output bit %0d of {pos, neg, zero} moved %0d times since the last check",
                            bit_index, moves[bit_index]));
      end
      moves[bit_index] = 0;
    end
    checked_outputs = outputs;
    off_at_entry = '0;
  endtask

  // checks fall three quarters of a cycle after each rising edge
  task automatic run_cycles(int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(PERIOD * 0.75) check();
    end
  endtask

  // reset is asserted and released a quarter cycle after a rising edge
  task automatic pulse_reset(int held_cycles);
    @(posedge clk);
    #(PERIOD / 4) check();
    rst_n = 1'b0;
    #(PERIOD / 2) check();
    run_cycles(held_cycles);
    @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    #(PERIOD / 2) check();
  endtask

  initial begin
    int unknown_before;

    // every flop starts unknown
    #1;
    unknown_before = 0;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown_before++;
    $display("outputs unknown before the first reset: %0d of 12", unknown_before);
    checked_outputs = outputs;
    for (int bit_index = 0; bit_index < 12; bit_index++) moves[bit_index] = 0;

    // reset with the clock stopped
    rst_n = 1'b0;
    #1 check();

    // first run, three tone periods and then some
    clock_on = 1'b1;
    run_cycles(2);
    @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    #(PERIOD / 2) check();
    run_cycles(3 * STEPS + 10);

    // reset in the negative half, then in the positive half
    if (step < 8) fail("the first reset does not fall in the negative half");
    pulse_reset(2);
    run_cycles(2 * STEPS + 4);
    if (step >= 8) fail("the second reset does not fall in the positive half");
    pulse_reset(1);
    run_cycles(STEPS + 2);

    if (polarity_changes == 0) fail("the polarity never changed");
    $display("polarity changes: %0d", polarity_changes);
    $display("output glitches on reset entry: %0d", reset_glitches);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
