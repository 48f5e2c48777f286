// Stage codes of the reference model, which its testbench reads for coverage.
localparam logic [2:0] STAGE_OFF = 3'd0;
localparam logic [2:0] STAGE_BIAS = 3'd1;
localparam logic [2:0] STAGE_CAS = 3'd2;
localparam logic [2:0] STAGE_ON = 3'd3;
localparam logic [2:0] STAGE_DROP_CAS = 3'd4;
localparam logic [2:0] STAGE_DROP_BIAS = 3'd5;
