// Reference model of the wake-up sequence, one clock cycle at a time and apart from the structure of pa_seq.
`timescale 1ns / 1ps

module pa_seq_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] mode,
    output logic       bias_en,
    output logic       cas_en,
    output logic [2:0] cell_en,
    output logic       ready,
    output logic       clock_runs,  // the gated clock gives this edge
    output logic [2:0] stage        // pa_seq's state code, for coverage
);

  localparam int BIAS_CYCLES = 12;
  localparam int CAS_CYCLES = 6;

  `include "pa_seq_stages.svh"

  // FREE-RUNNING PART
  logic [1:0] pd_seen;      // [1] is the synchronised pd

  // GATED PART
  logic [1:0] released;     // [1] is the synchronised reset, high when released
  logic [1:0] mode_seen;    // synchroniser output
  logic [1:0] mode_pipe;    // first synchroniser flop
  logic [1:0] run_code;
  logic [1:0] run_length;   // equal synchronised samples so far, saturating at 3
  logic [1:0] mode_taken;
  logic [4:0] age;          // edges since bias_en rose, saturating
  logic       shutting;

  function automatic logic [2:0] cells_for(input logic [1:0] code);
    case (code)
      2'b01:   return 3'b001;
      2'b10:   return 3'b011;
      2'b11:   return 3'b111;
      default: return 3'b000;
    endcase
  endfunction

  // The gate latch is transparent while clk is low, and the bench never moves
  // an input at a rising edge, so the edge runs on what this reads just before it.
  assign clock_runs = !released[1] || !pd_seen[1] || bias_en;

  always_comb
    if (!bias_en) stage = STAGE_OFF;
    else if (shutting) stage = cas_en ? STAGE_DROP_CAS : STAGE_DROP_BIAS;
    else if (ready) stage = STAGE_ON;
    else if (cas_en) stage = STAGE_CAS;
    else stage = STAGE_BIAS;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd_seen <= 2'b11;
    end else begin
      pd_seen <= {pd_seen[0], pd};
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      released   <= 2'b00;
      mode_pipe  <= 2'b00;
      mode_seen  <= 2'b00;
      run_code   <= 2'b00;
      run_length <= 2'd3;
      mode_taken <= 2'b00;
      age        <= '0;
      shutting   <= 1'b0;
      bias_en    <= 1'b0;
      cas_en     <= 1'b0;
      cell_en    <= 3'b000;
      ready      <= 1'b0;
    end else if (clock_runs) begin
      released <= {released[0], 1'b1};

      if (released[1]) begin
        // mode filter
        mode_pipe <= mode;
        mode_seen <= mode_pipe;
        if (mode_seen == run_code) begin
          if (run_length != 2'd3) run_length <= run_length + 1'b1;
          if (run_length >= 2'd2) mode_taken <= mode_seen;
        end else begin
          run_code   <= mode_seen;
          run_length <= 2'd1;
        end

        // sequence
        if (!bias_en) begin
          if (!pd_seen[1]) begin
            bias_en <= 1'b1;
            age     <= '0;
          end
        end else if (shutting) begin
          if (cas_en) cas_en <= 1'b0;
          else begin
            bias_en  <= 1'b0;
            shutting <= 1'b0;
          end
        end else if (pd_seen[1]) begin
          // The highest stage above bias drops at this edge, then one a cycle.
          shutting <= 1'b1;
          if (ready) begin
            cell_en <= 3'b000;
            ready   <= 1'b0;
          end else if (cas_en) begin
            cas_en <= 1'b0;
          end
        end else begin
          if (age != 5'd31) age <= age + 1'b1;
          if (age + 1 == BIAS_CYCLES) cas_en <= 1'b1;
          if (age + 1 >= BIAS_CYCLES + CAS_CYCLES) begin
            ready   <= 1'b1;
            cell_en <= cells_for(mode_taken);
          end
        end
      end
    end

endmodule
