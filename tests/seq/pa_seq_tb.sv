`timescale 1ns / 1ps

module pa_seq_tb;

  localparam real PERIOD = 25.0;
  localparam real DRIVE = PERIOD / 4;  // inputs move this long after a rising edge
  localparam int MAX_PRINTED = 200;
  localparam int RANDOM_STEPS = 3000;

  `include "pa_seq_stages.svh"

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  logic [1:0] mode = 2'b11;

  logic bias_en, cas_en, ready;
  logic [2:0] cell_en;
  logic model_bias_en, model_cas_en, model_ready, model_clock_runs;
  logic [2:0] model_cell_en, model_stage;

  int failures = 0;
  int printed = 0;
  int comparisons = 0;
  int seed;
  string test = "power-up";
  bit checking = 1'b0;
  bit [5:0] pd_rose_in = '0;
  bit [5:0] reset_fell_in = '0;

  pa_seq dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .pd     (pd),
      .mode   (mode),
      .bias_en(bias_en),
      .cas_en (cas_en),
      .cell_en(cell_en),
      .ready  (ready)
  );

  pa_seq_ref model (
      .clk       (clk),
      .rst_n     (rst_n),
      .pd        (pd),
      .mode      (mode),
      .bias_en   (model_bias_en),
      .cas_en    (model_cas_en),
      .cell_en   (model_cell_en),
      .ready     (model_ready),
      .clock_runs(model_clock_runs),
      .stage     (model_stage)
  );

  always #(PERIOD / 2) clk = !clk;

  function automatic string stage_name(input logic [2:0] stage);
    case (stage)
      STAGE_OFF:       return "OFF";
      STAGE_BIAS:      return "BIAS";
      STAGE_CAS:       return "CAS";
      STAGE_ON:        return "ON";
      STAGE_DROP_CAS:  return "DROP_CAS";
      STAGE_DROP_BIAS: return "DROP_BIAS";
      default:   return "unknown";
    endcase
  endfunction

  function automatic logic [2:0] cells_for(input logic [1:0] code);
    case (code)
      2'b01:   return 3'b001;
      2'b10:   return 3'b011;
      2'b11:   return 3'b111;
      default: return 3'b000;
    endcase
  endfunction

  task automatic fail(input string what);
    failures++;
    if (printed < MAX_PRINTED)
      $display("mismatch at %0.2f ns in %s: %s", $realtime, test, what);
    else if (printed == MAX_PRINTED)
      $display("further mismatches are counted and not printed");
    printed++;
  endtask

  // OUTPUT COMPARISON
  // Twice a cycle, at the falling edge and 1 ns before the next rising edge, so
  // an asynchronous reset in either half of the cycle is seen.
  task automatic compare();
    comparisons++;
    if ({bias_en, cas_en, cell_en, ready} !== {model_bias_en, model_cas_en, model_cell_en, model_ready})
      fail($sformatf(
          "bias_en %b cas_en %b cell_en %b ready %b, model %b %b %b %b",
          bias_en, cas_en, cell_en, ready,
          model_bias_en, model_cas_en, model_cell_en, model_ready));
  endtask

  always @(negedge clk) if (checking) compare();

  always @(posedge clk) begin
    #(PERIOD - 1.0);
    if (checking) compare();
  end

  // GATED CLOCK
  int gated_edges = 0;
  always @(posedge dut.gclk) gated_edges++;

  logic edge_expected;

  always @(posedge clk) begin
    edge_expected = model_clock_runs;
    #1;
    if (checking && gated_edges != int'(edge_expected))
      fail($sformatf("%0d gated clock edges, model %0d", gated_edges, edge_expected));
    gated_edges = 0;
  end

  // COVERAGE
  always @(posedge pd) pd_rose_in[model_stage] = 1'b1;
  always @(negedge rst_n) reset_fell_in[model_stage] = 1'b1;

  // STIMULUS HELPERS
  task automatic cycles(input int count);
    if (count < 1) return;
    repeat (count) @(posedge clk);
    #(DRIVE);
  endtask

  // Moves a time after a rising edge into a window clear of both clock edges.
  function automatic real clear_of_edges(input real offset);
    real phase;
    phase = offset - PERIOD * $floor(offset / PERIOD);
    if (phase < 1.5) return offset + 1.5 - phase;
    if (phase > 11.0 && phase < 14.0) return offset + 14.0 - phase;
    if (phase > 23.0) return offset + PERIOD + 1.5 - phase;
    return offset;
  endfunction

  task automatic wait_stage(input logic [2:0] stage);
    for (int cycle = 0; cycle < 40; cycle++) begin
      if (model_stage == stage) return;
      cycles(1);
    end
    fail($sformatf("stage %s not reached in 40 cycles", stage_name(stage)));
  endtask

  // A pulse shorter than a cycle, timed from the next rising edge.
  task automatic pd_pulse_at(input real from_ns, input real to_ns);
    @(posedge clk);
    #(from_ns);
    pd = !pd;
    #(to_ns - from_ns);
    pd = !pd;
  endtask

  task automatic reset_pulse_at(input real from_ns, input real to_ns);
    @(posedge clk);
    #(from_ns);
    rst_n = 1'b0;
    #(to_ns - from_ns);
    rst_n = 1'b1;
  endtask

  task automatic power_down();
    pd = 1'b1;
    cycles(8);
  endtask

  task automatic wake_up(input logic [1:0] code);
    mode = code;
    cycles(2);
    pd = 1'b0;
    cycles(24);
  endtask

  // WAKE-UP IN EACH MODE
  // Timed against the architecture notes as well as against the model: bias_en
  // three edges after pd falls, cas_en 12 cycles later, the cells 6 after that,
  // and on pd cell_en, cas_en and bias_en drop on three successive edges.
  task automatic timed_wake(input logic [1:0] code);
    int bias_at, cas_at, ready_at, cells_off_at, cas_off_at, bias_off_at;
    test = $sformatf("wake-up in mode %b", code);
    mode = code;
    cycles(6);
    bias_at = -1;
    cas_at = -1;
    ready_at = -1;
    pd = 1'b0;
    for (int cycle = 1; cycle <= 30; cycle++) begin
      cycles(1);
      if (bias_en === 1'b1 && bias_at < 0) bias_at = cycle;
      if (cas_en === 1'b1 && cas_at < 0) cas_at = cycle;
      if (ready === 1'b1 && ready_at < 0) ready_at = cycle;
    end
    if (bias_at != 3 || cas_at != 15 || ready_at != 21)
      fail($sformatf("bias_en, cas_en and ready after %0d, %0d and %0d edges, not 3, 15 and 21",
                     bias_at, cas_at, ready_at));
    if (cell_en !== cells_for(code))
      fail($sformatf("cell_en %b in mode %b", cell_en, code));

    cells_off_at = -1;
    cas_off_at = -1;
    bias_off_at = -1;
    pd = 1'b1;
    for (int cycle = 1; cycle <= 8; cycle++) begin
      cycles(1);
      if (cell_en === 3'b000 && ready === 1'b0 && cells_off_at < 0) cells_off_at = cycle;
      if (cas_en === 1'b0 && cas_off_at < 0) cas_off_at = cycle;
      if (bias_en === 1'b0 && bias_off_at < 0) bias_off_at = cycle;
    end
    if (cells_off_at != 3 || cas_off_at != 4 || bias_off_at != 5)
      fail($sformatf("cells, cas_en and bias_en off after %0d, %0d and %0d edges, not 3, 4 and 5",
                     cells_off_at, cas_off_at, bias_off_at));
  endtask

  // MODE STEP WITH THE BITS A FEW CYCLES APART
  // The intermediate code is held for gap samples. Up to two it must never reach
  // cell_en, which is checked here as well as by the model.
  task automatic split_step(input logic [1:0] from, input logic [1:0] to, input int first_bit,
                            input int gap);
    logic [1:0] middle;
    bit passed;
    test = $sformatf("mode %b to %b, bit %0d first, intermediate code held %0d %s", from, to,
                     first_bit, gap, gap == 1 ? "cycle" : "cycles");
    if (!ready) wake_up(from);
    else if (mode != from) begin
      mode = from;
      cycles(8);
    end
    middle = from;
    middle[first_bit] = to[first_bit];
    passed = 1'b0;
    mode = middle;
    repeat (gap) begin
      cycles(1);
      if (cell_en === cells_for(middle)) passed = 1'b1;
    end
    mode = to;
    for (int cycle = 0; cycle < 8; cycle++) begin
      cycles(1);
      if (cell_en === cells_for(middle)) passed = 1'b1;
    end
    if (gap <= 2 && passed && cells_for(middle) != cells_for(from) && cells_for(middle) != cells_for(to))
      fail($sformatf("intermediate code %b reached cell_en", middle));
  endtask

  // RESET IN A GIVEN STAGE
  task automatic reset_in(input logic [2:0] stage, input int hold, input logic pd_at_release);
    test = $sformatf("reset in %s, %0d cycles, pd %b at release", stage_name(stage), hold, pd_at_release);
    pd = 1'b1;
    cycles(8);
    if (stage != STAGE_OFF) begin
      mode = 2'b10;
      pd = 1'b0;
      if (stage == STAGE_DROP_CAS || stage == STAGE_DROP_BIAS) begin
        wait_stage(STAGE_ON);
        pd = 1'b1;
      end
      wait_stage(stage);
    end
    if (hold == 0) begin
      rst_n = 1'b0;
      #4.0;
      rst_n = 1'b1;
      cycles(1);
    end else begin
      rst_n = 1'b0;
      cycles(hold);
    end
    pd = pd_at_release;
    rst_n = 1'b1;
    cycles(30);
    if (pd_at_release) begin
      pd = 1'b0;
      cycles(30);
    end
  endtask

  // RANDOM SEQUENCES
  task automatic random_step();
    int action, count, bit_index;
    real offset, width;
    action = {$random(seed)} % 100;
    count = 1 + {$random(seed)} % 30;
    bit_index = {$random(seed)} % 2;
    offset = clear_of_edges(({$random(seed)} % 2500) / 100.0);
    width = clear_of_edges(offset + 0.5 + ({$random(seed)} % 1000) / 100.0) - offset;
    if (action < 30) begin
      pd = !pd;
      cycles(count);
    end else if (action < 50) begin
      mode = $random(seed);
      cycles(count);
    end else if (action < 65) begin
      mode[bit_index] = !mode[bit_index];
      cycles(1 + count % 3);
    end else if (action < 75) begin
      pd_pulse_at(offset, offset + width);
      cycles(1 + count % 4);
    end else if (action < 80) begin
      rst_n = 1'b0;
      cycles(1 + count % 3);
      rst_n = 1'b1;
      cycles(count);
    end else if (action < 84) begin
      reset_pulse_at(offset, offset + width);
      cycles(1 + count % 4);
    end else begin
      cycles(count);
    end
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed= given");
    $display("seed %0d", seed);

    // power-up, reset released while pd is high
    cycles(3);
    checking = 1'b1;
    rst_n = 1'b1;
    cycles(10);

    for (int code = 0; code < 4; code++) timed_wake(code);

    // power-down with the rising pd edge in every stage
    test = "pd rising at each cycle of the wake-up";
    for (int delay = 0; delay <= 24; delay++) begin
      pd = 1'b0;
      cycles(delay);
      pd = 1'b1;
      cycles(10);
    end
    test = "pd low again during the power-down";
    for (int high = 1; high <= 5; high++)
      for (int low = 1; low <= 3; low++) begin
        wake_up(2'b11);
        pd = 1'b1;
        cycles(high);
        pd = 1'b0;
        cycles(low);
        pd = 1'b1;
        cycles(10);
      end
    test = "pd falling at each cycle of the power-down";
    for (int delay = 0; delay <= 6; delay++) begin
      wake_up(2'b01);
      pd = 1'b1;
      cycles(delay);
      pd = 1'b0;
      cycles(30);
      power_down();
    end

    // pd pulses shorter than the synchroniser, both ways
    test = "pd low for one and two cycles";
    for (int width = 1; width <= 2; width++) begin
      pd = 1'b0;
      cycles(width);
      pd = 1'b1;
      cycles(12);
    end
    test = "pd low for under a cycle";
    pd_pulse_at(2.0, 9.0);
    cycles(6);
    pd_pulse_at(15.0, 22.0);
    cycles(6);
    pd_pulse_at(20.0, 30.0);
    cycles(12);
    wake_up(2'b10);
    test = "pd high for one and two cycles";
    for (int width = 1; width <= 2; width++) begin
      pd = 1'b1;
      cycles(width);
      pd = 1'b0;
      cycles(30);
    end
    test = "pd high for under a cycle";
    pd_pulse_at(2.0, 9.0);
    cycles(6);
    pd_pulse_at(15.0, 22.0);
    cycles(6);
    pd_pulse_at(20.0, 30.0);
    cycles(30);

    // mode steps, the intermediate code held for one, two and three samples
    for (int gap = 1; gap <= 3; gap++)
      for (int first_bit = 0; first_bit < 2; first_bit++) begin
        split_step(2'b10, 2'b01, first_bit, gap);
        split_step(2'b01, 2'b10, first_bit, gap);
        split_step(2'b00, 2'b11, first_bit, gap);
        split_step(2'b11, 2'b00, first_bit, gap);
      end
    test = "mode steps during the wake-up";
    power_down();
    mode = 2'b01;
    pd = 1'b0;
    cycles(5);
    mode = 2'b11;
    cycles(9);
    mode = 2'b10;
    cycles(1);
    mode = 2'b01;
    cycles(20);
    power_down();

    // reset in every stage
    for (int stage = STAGE_OFF; stage <= STAGE_DROP_BIAS; stage++)
      for (int hold = 0; hold <= 2; hold++) begin
        reset_in(stage, hold, 1'b1);
        reset_in(stage, hold, 1'b0);
      end

    test = "random";
    pd = 1'b1;
    cycles(8);
    for (int step = 0; step < RANDOM_STEPS; step++) random_step();
    rst_n = 1'b1;
    cycles(40);
    checking = 1'b0;

    for (int stage = STAGE_OFF; stage <= STAGE_DROP_BIAS; stage++) begin
      test = "coverage";
      if (!pd_rose_in[stage]) fail($sformatf("pd never rose in %s", stage_name(stage)));
      if (!reset_fell_in[stage]) fail($sformatf("rst_n never fell in %s", stage_name(stage)));
    end

    $display("%0d output comparisons over %0.0f cycles", comparisons, $realtime / PERIOD);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
