// taifilt capacitor trim search
`timescale 1ns / 1ps

module taifilt_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       compare,
  output logic [4:0] trim,
  output logic       charge,
  output logic       discharge,
  output logic       strobe,
  output logic       threshold_enable,
  output logic       preset,
  output logic       done
);

  // Steps within one bit: discharge 0..1, charge 2..33, strobe 34
  localparam logic [5:0] LAST_DISCHARGE = 6'd1;
  localparam logic [5:0] LAST_CHARGE    = 6'd33;
  localparam logic [5:0] STROBE_STEP    = 6'd34;
  localparam logic [4:0] RESET_CODE     = 5'd16;

  logic [1:0] release_sync;
  logic       busy;
  logic [2:0] bit_index;
  logic [5:0] step;

  // Synchronise the reset release
  // rst_n is asynchronous to clk, so the search waits two edges before it
  // starts. Every other flop holds its reset value until then.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  // Search state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      bit_index <= 3'd4;
      step      <= 6'd0;
      trim      <= RESET_CODE;
      charge    <= 1'b0;
      discharge <= 1'b0;
      strobe    <= 1'b0;
    end else if (!busy) begin
      // Start on the first synchronised edge, trial code 16 is already set
      if (release_sync[1] && !done) begin
        busy      <= 1'b1;
        discharge <= 1'b1;
      end
    end else if (step == STROBE_STEP) begin
      // Decide the bit, then set the next trial or finish
      trim[bit_index] <= compare;
      step            <= 6'd0;
      strobe          <= 1'b0;
      if (bit_index == 3'd0) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        trim[bit_index - 3'd1] <= 1'b1;
        bit_index              <= bit_index - 3'd1;
        discharge              <= 1'b1;
      end
    end else begin
      step      <= step + 6'd1;
      discharge <= (step < LAST_DISCHARGE);
      charge    <= (step >= LAST_DISCHARGE) && (step < LAST_CHARGE);
      strobe    <= (step == LAST_CHARGE);
    end
  end

  // Reference divider and bulk preset
  assign threshold_enable = rst_n & ~done;
  assign preset           = ~rst_n;

endmodule
